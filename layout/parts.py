"""Kit PCells of the core: cell name -> (PCell, parameters), shared by the KLayout and gdstk scripts."""


def mos(kind, w, l, ng=1):
    return (kind, {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)})


def rppd_segment(resistance, w, bends):
    # the kit's formula (CbResCalc, calc l) for the PCell's segment length
    if w < 0.5 or bends < 0 or int(bends) != bends or not resistance > 0:
        raise ValueError(f"rppd: no segment for R={resistance}, w={w}, b={bends}")
    sheet, end, width_delta, kappa, space = 260.0, 35.0, 0.006, 1.85, 0.18
    width = w + width_delta
    segment = (width * resistance - bends * (2.0 / kappa * width + space) * sheet
               - 2.0 * width / w * end) / (sheet * (bends + 1))
    if segment < 0.5:
        raise ValueError(f"rppd: segment {segment:.3f} um is below the minimum for R={resistance}, b={bends}")
    return round(segment, 2)


def rppd_resistance(length, w):
    # the schematic's straight length as the model reads it
    if w < 0.5 or not length > 0:
        raise ValueError(f"rppd: no resistance for l={length}, w={w}")
    return 260.0 * length / (w + 0.006) + 2.0 * 35.0 / w


def rppd(length, w, bends):
    segment = rppd_segment(rppd_resistance(length, w), w, bends)
    return ("rppd", {"w": f"{w}u", "l": f"{segment}u", "b": str(bends)})


PARTS = {
    "cap_unit": ("cmim", {"w": "9.07u", "l": "9.07u"}),
    "cap_load": ("cmim", {"w": "60.5u", "l": "60.5u"}),
    "cap_filter": ("cmim", {"w": "31.6u", "l": "31.6u"}),
    "cap_pole": ("cmim", {"w": "21.5u", "l": "21.5u"}),
    "hvn_unit": mos("nmosHV", 4.2, 10),
    "hvn_cascode_bias": mos("nmosHV", 0.3, 10),
    "hvn_branch": mos("nmosHV", 1.4, 1.4),
    "rppd_filter": rppd(3420, 0.5, 59),
    "rppd_50k": rppd(96, 0.5, 1),
    "rppd_200k": rppd(385, 0.5, 5),
    "rppd_cascode": rppd(87, 0.5, 1),
    "ptap": ("ptap1", {"w": "0.5u", "l": "0.5u"}),
    "ntap": ("ntap1", {"w": "1u", "l": "1u"}),
}

LV = {
    "n": [(16, 2, 2), (24, 0.5, 2), (0.3, 0.13, 1), (0.6, 0.13, 1), (4, 0.13, 1), (0.5, 0.13, 1),
          (2, 1, 1), (2, 0.13, 1), (0.15, 10, 1), (1, 1, 1), (2, 2, 1), (10, 1, 2),
          (2, 0.5, 1), (5, 1, 1), (8, 0.13, 1), (18, 2, 3), (8, 1, 1)],
    "p": [(64, 1, 8), (0.6, 0.13, 1), (1.2, 0.13, 1), (8, 0.13, 1), (1, 0.13, 1), (0.5, 2, 1),
          (1, 2, 1), (0.3, 0.13, 1), (2.7, 4, 1), (1.6, 4, 1), (2, 0.5, 1), (1, 0.5, 1),
          (0.3, 1, 1), (2.4, 0.13, 1), (5.4, 4, 2), (4, 4, 2)],
}


def lv_name(kind, w, l, ng=1):
    text = f"{kind}_{w}_{l}" + (f"_x{ng}" if ng > 1 else "")
    return text.replace(".", "p")


for kind, sizes in LV.items():
    for w, l, ng in sizes:
        PARTS[lv_name(kind, w, l, ng)] = mos("nmos" if kind == "n" else "pmos", w, l, ng)
