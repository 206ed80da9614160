"""The drawn core: amplifier with its capacitor array, discharge sink, bias and comparator.

usage: core_layout.py PCELLS_GDS OUT_GDS [CELL]
"""

import sys

import gdstk

import capacitor_array
from draw import M2, Block, Device, capacitor, mos, rect, resistor

PARTS = {}
LIBRARY = None


def part(name):
    return PARTS[name]


def n(block, name, size, d, g, s):
    return mos(f"{block}_{name}", part(size), d, g, s)


def hv(block, name, size, d, g, s):
    return mos(f"{block}_{name}", part(size), d, g, s, high_voltage=True)


def renamed(device, mapping):
    terminals = []
    for terminal in device.terminals:
        moved = terminal.moved(0, 0)
        moved.net = mapping.get(terminal.net, terminal.net)
        terminals.append(moved)
    return Device(device.name, device.cell, terminals, device.extra)


def build_block(block):
    return block.build(LIBRARY, part("ptap"), part("ntap"))


def comparator():
    b = "cmp"
    block = Block("comparator", ["INP", "INN", "OUT", "VBC", "EN", "AZ", "VDD", "VSS"], ring=True,
                  isolated=["A1M", "A1P", "A2M", "A2P", "A3M", "A3P"], shielded=["OUT"])

    # input pair, common centroid between dummies
    dummy = ("VSS", "VSS", "VSS")
    halves = {"A": ("A1M", "INP", "T1"), "B": ("A1P", "INN", "T1")}
    pair = [n(b, "xt1", "n_8_1", "T1", "VBC", "TS"), n(b, "dummy1", "n_5_1", *dummy)]
    for index, side in enumerate("ABBA"):
        pair.append(n(b, f"x{'p' if side == 'A' else 'n'}1_{index}", "n_5_1", *halves[side]))
    pair.append(n(b, "dummy2", "n_5_1", *dummy))
    block.row(pair)

    block.row([
        n(b, "xt2", "n_2_1", "T2", "VBC", "TS"),
        n(b, "xp2", "n_2_0p5", "A2M", "A1P", "T2"),
        n(b, "xn2", "n_2_0p5", "A2P", "A1M", "T2"),
        n(b, "xt3", "n_2_1", "T3", "VBC", "TS"),
        n(b, "xp3", "n_2_0p5", "A3M", "A2P", "T3"),
        n(b, "xn3", "n_2_0p5", "A3P", "A2M", "T3"),
        n(b, "xt4", "n_2_1", "T4", "VBC", "TS"),
        n(b, "xp4", "n_2_0p5", "D4", "A3P", "T4"),
        n(b, "xn4", "n_2_0p5", "O4", "A3M", "T4"),
        n(b, "xcsn", "n_1_1", "OC", "VBC", "TS"),
        n(b, "xb2n", "n_0p6_0p13", "OUT", "OC", "VSS"),
        n(b, "xb2a", "n_0p3_0p13", "OUT", "AZ", "VSS"),
        n(b, "xts", "n_8_0p13", "TS", "EN", "VSS"),
        n(b, "xain", "n_0p3_0p13", "AZB", "AZ", "VSS"),
    ])
    block.row([
        n(b, "xm4a", "p_2_0p5", "D4", "D4", "VDD"),
        n(b, "xm4b", "p_2_0p5", "O4", "D4", "VDD"),
        n(b, "xoff", "p_0p3_0p13", "O4", "EN", "VDD"),
        n(b, "xcsp", "p_1_0p5", "OC", "O4", "VDD"),
        n(b, "xoffc", "p_0p3_0p13", "OC", "EN", "VDD"),
        n(b, "xb2q", "p_2p4_0p13", "OQ", "AZ", "VDD"),
        n(b, "xeq", "p_1_0p13", "A3M", "AZB", "A3P"),
        n(b, "xew", "p_0p3_1", "A3M", "AZB", "VDD"),
        n(b, "xaip", "p_0p6_0p13", "AZB", "AZ", "VDD"),
        n(b, "xb2p", "p_2p4_0p13", "OUT", "OC", "OQ"),
    ], well="n", taps="n")
    block.row([
        resistor(f"{b}_xr1m", part("rppd_50k"), "VDD", "A1M"),
        resistor(f"{b}_xr1p", part("rppd_50k"), "VDD", "A1P"),
        resistor(f"{b}_xr2m", part("rppd_200k"), "VDD", "A2M"),
        resistor(f"{b}_xr2p", part("rppd_200k"), "VDD", "A2P"),
        resistor(f"{b}_xr3m", part("rppd_200k"), "VDD", "A3M"),
        resistor(f"{b}_xr3p", part("rppd_200k"), "VDD", "A3P"),
        capacitor(f"{b}_xc3m", part("cap_pole"), "A3M", "VSS"),
        capacitor(f"{b}_xc3p", part("cap_pole"), "A3P", "VSS"),
    ])
    return build_block(block)


def strings_row(b):
    """Sink units (two strings of 9) and reference units (one string of 18), interleaved, a dummy at each end."""
    def unit(name, string, k, length, top, gate):
        drain = top if k == 1 else f"{string}_{k - 1}"
        source = "VSS" if k == length else f"{string}_{k}"
        return hv(b, f"{name}{k}", "hvn_unit", drain, gate, source)

    row = [hv(b, "dummy1", "hvn_unit", "VSS", "VSS", "VSS")]
    for k in range(1, 10):
        row.append(unit("xma", "ma", k, 9, "S0", "VG"))
        row.append(unit("xmr", "mr", 2 * k - 1, 18, "IREF", "IREF"))
        row.append(unit("xmb", "mb", k, 9, "S0", "VG"))
        row.append(unit("xmr", "mr", 2 * k, 18, "IREF", "IREF"))
    row.append(hv(b, "dummy2", "hvn_unit", "VSS", "VSS", "VSS"))
    return row


def discharge():
    b = "dis"
    # the cascode gates run between VSS tracks; beside each other and DIS they were kicked at every
    # window start and moved I_DIS through the conversion
    block = Block("discharge", ["X", "DIS", "CMP", "VG", "VC1", "VC2", "IREF", "VDD", "VSS"], ring=True,
                  shielded=["VG", "IREF", "VC1", "VC2", "CMP"])
    block.row(strings_row(b))

    # the small rows end beside the spines, so that CMP, the latch and the steering nets stay short
    block.row([
        n(b, "xc1", "n_2_1", "S1", "VC1", "S0"),
        n(b, "xc2", "n_2_1", "S2", "VC2", "S1"),
        n(b, "xon", "n_2_0p13", "X", "DISQ", "S2"),
        n(b, "xdump", "n_2_0p13", "VDD", "DISN", "S2"),
        n(b, "xi1n", "n_0p3_0p13", "DISN", "DIS", "dn_1"),
        n(b, "xi1s", "n_0p3_0p13", "dn_1", "STOPB", "VSS"),
        n(b, "xi2n", "n_0p3_0p13", "DISQ", "DISN", "VSS"),
        n(b, "xsb1", "n_0p3_0p13", "STOPB", "DIS", "sb_1"),
        n(b, "xsb2", "n_0p3_0p13", "sb_1", "STOP", "VSS"),
        n(b, "xst1", "n_0p3_0p13", "STOP", "SN", "st_1"),
        n(b, "xst2", "n_0p3_0p13", "st_1", "STOPB", "VSS"),
        n(b, "xsn2", "n_0p3_0p13", "sn_1", "DIS", "VSS"),
        n(b, "xsn1", "n_0p3_0p13", "SN", "CMP", "sn_1"),
    ], right=True)
    block.row([
        n(b, "xi1p", "p_0p6_0p13", "DISN", "DIS", "VDD"),
        n(b, "xi1q", "p_0p6_0p13", "DISN", "STOPB", "VDD"),
        n(b, "xi2p", "p_0p6_0p13", "DISQ", "DISN", "VDD"),
        n(b, "xsb3", "p_0p3_0p13", "STOPB", "DIS", "VDD"),
        n(b, "xsb4", "p_0p3_0p13", "STOPB", "STOP", "VDD"),
        n(b, "xst3", "p_0p3_1", "STOP", "SN", "VDD"),
        n(b, "xst4", "p_0p3_1", "STOP", "STOPB", "VDD"),
        n(b, "xsn4", "p_0p3_0p13", "SN", "DIS", "VDD"),
        n(b, "xsn3", "p_0p3_0p13", "SN", "CMP", "VDD"),
    ], well="n", taps="n", right=True)
    return build_block(block)


def bias():
    b = "bias"
    # PC ran beside EN and NB, whose edges at wake moved the discharge cascodes for microseconds
    block = Block("bias", ["IREF", "EN", "VG", "VC1", "VC2", "VBN", "VCN", "VBC", "ICOL", "VDD", "VSS"],
                  shielded=["VG", "IREF", "PC", "VC1", "VC2"])

    # cascode bias strings
    cascode = []
    for k in range(1, 5):
        cascode.append(hv(b, f"xmc{k}", "hvn_cascode_bias", "PC" if k == 1 else f"mc_{k - 1}", "IREF",
                          "VSS" if k == 4 else f"mc_{k}"))
    cascode.append(hv(b, "xbr", "hvn_branch", "NB", "IREF", "VSS"))
    block.row(cascode)

    # column sink reference string
    block.row([hv(b, f"xcol{k}", "hvn_cascode_bias", "ICOL" if k == 1 else f"col_{k - 1}", "IREF",
                  "VSS" if k == 8 else f"col_{k}") for k in range(1, 9)])

    def diode_string(name, gate, count):
        units = []
        for k in range(1, count + 1):
            units.append(n(b, f"x{name}{k}", "n_0p15_10", gate if k == 1 else f"{name}_{k - 1}", gate,
                           "VSS" if k == count else f"{name}_{k}"))
        return units

    second = diode_string("d2", "VC2", 30)
    block.row(diode_string("d1", "VC1", 15))
    block.row(second[:15])
    block.row(second[15:])

    block.row([
        n(b, "xen", "n_0p5_0p13", "PB", "EN", "NB"),
        n(b, "xdn", "n_18_2_x3", "VBN", "VBN", "VSS"),
        n(b, "xdc", "n_1_1", "VBC", "VBC", "VSS"),
        n(b, "xoffn", "n_0p3_0p13", "VBN", "ENB", "VSS"),
        n(b, "xoffc", "n_0p3_0p13", "VBC", "ENB", "VSS"),
        n(b, "xin", "n_0p3_0p13", "ENB", "EN", "VSS"),
    ])
    block.row([
        n(b, "xpc0", "p_0p5_2", "PC", "PC", "VDD"),
        n(b, "xpc1", "p_1_2", "VC1", "PC", "VDD"),
        n(b, "xpc2", "p_1_2", "VC2", "PC", "VDD"),
        n(b, "xpu", "p_0p3_0p13", "PB", "EN", "VDD"),
        n(b, "xpb0", "p_4_4_x2", "PB", "PB", "VDD"),
        n(b, "xpbn", "p_2p7_4", "VCN", "PB", "VDD"),
        n(b, "xpbm", "p_5p4_4_x2", "VBN", "PB", "VDD"),
        n(b, "xpbc", "p_1p6_4", "VBC", "PB", "VDD"),
        n(b, "xip", "p_0p6_0p13", "ENB", "EN", "VDD"),
    ], well="n", taps="n")
    block.row([
        resistor(f"{b}_xrf1", part("rppd_filter"), "IREF", "RF"),
        resistor(f"{b}_xrf2", part("rppd_filter"), "RF", "VG"),
        capacitor(f"{b}_xcf", part("cap_filter"), "VG", "VSS"),
        resistor(f"{b}_xrcn", part("rppd_cascode"), "VCN", "VBN"),
    ])
    return build_block(block)


def amplifier(swaps=()):
    b = "amp"
    block = Block("amplifier", ["CSB", "X", "Y", "AZ", "OFS", "CLR", "VBN", "VCN", "EN", "VDD", "VSS"], shielded=["CSB"])
    array, _ = capacitor_array.build(LIBRARY, part("cap_unit"), swaps=swaps)

    # transistors, kept to two short rows so that a changed device is a local edit
    block.row([
        n(b, "xmnc", "n_24_0p5_x2", "Y", "VCN", "YN"),
        n(b, "xmn", "n_16_2_x2", "YN", "VBN", "NS"),
        n(b, "xmns", "n_4_0p13", "NS", "EN", "VSS"),
        n(b, "xclr", "n_0p6_0p13", "Y", "CLR", "YC"),
        n(b, "xclx", "n_2_1", "YC", "X", "VSS"),
        n(b, "xazn", "n_4_0p13", "X", "AZ", "Y"),
        n(b, "xa1n", "n_0p5_0p13", "AZB", "AZ", "VSS"),
        n(b, "xo1n", "n_0p3_0p13", "OFSN", "OFS", "VSS"),
        n(b, "xo2n", "n_0p6_0p13", "OFSQ", "OFSN", "VSS"),
    ])
    block.row([
        n(b, "xmp", "p_64_1_x8", "Y", "X", "VDD"),
        n(b, "xazp", "p_8_0p13", "X", "AZB", "Y"),
        n(b, "xa1p", "p_1_0p13", "AZB", "AZ", "VDD"),
        n(b, "xo1p", "p_0p6_0p13", "OFSN", "OFS", "VDD"),
        n(b, "xo2p", "p_1p2_0p13", "OFSQ", "OFSN", "VDD"),
    ], well="n", taps="n")
    block.row([array, capacitor(f"{b}_xcy", part("cap_load"), "Y", "VSS")], gap=4.0)
    return build_block(block)


PORTS = ["CSB", "IREF", "ICOL", "EN", "AZ", "OFS", "DIS", "CLR", "CMP", "VDD", "VSS"]


def core(swaps=()):
    # VSS tracks on both sides keep CMP's edges off X, which ran beside it for 230 um (6.7 fF).
    # The reference, the sink gate and ICOL keep their distance from every other wire, because the
    # edges of CSB, X and EN at wake moved them for microseconds.
    block = Block("core", PORTS, isolated=["ICOL"], shielded=["VG", "IREF", "CMP", "VC1", "VC2"])
    block.row([discharge()], taps=None)
    block.row([bias(), renamed(comparator(), {"INP": "Y", "INN": "X", "OUT": "CMP"}), amplifier(swaps)],
              taps=None, gap=4.0)
    device = block.build(LIBRARY, part("ptap"), part("ntap"), spine_order=PORTS)

    # pins on the port stubs
    for terminal in device.terminals:
        x, y = terminal.x, terminal.y
        rect(device.cell, (M2[0], 2), x - 0.13, y - 0.6, x + 0.13, y + 0.15)
        for texttype in (2, 25):
            device.cell.add(gdstk.Label(terminal.net, (x, y - 0.2), layer=M2[0], texttype=texttype))
    return device


CELLS = {"core": core, "comparator": comparator, "discharge": discharge, "bias": bias, "amplifier": amplifier}


def main():
    global LIBRARY
    pcells, out = sys.argv[1], sys.argv[2]
    name = sys.argv[3] if len(sys.argv) > 3 else "core"
    LIBRARY = gdstk.Library("fatramp_core", unit=1e-6, precision=1e-9)
    for cell in gdstk.read_gds(pcells).cells:
        PARTS[cell.name] = cell
    device = CELLS[name]()
    top = device.cell
    if name != "core":
        for terminal in device.terminals:
            x, y = terminal.x, terminal.y
            rect(top, (M2[0], 2), x - 0.13, y - 0.6, x + 0.13, y + 0.15)
            for texttype in (2, 25):
                top.add(gdstk.Label(terminal.net, (x, y - 0.2), layer=M2[0], texttype=texttype))
    out_library = gdstk.Library("fatramp_core", unit=1e-6, precision=1e-9)
    out_library.add(top, *top.dependencies(True))
    out_library.write_gds(out)


if __name__ == "__main__":
    main()
