"""Cs, Cf and C_ofs in one array of 125 fF units, inside a ring of dummy units."""

import gdstk

from draw import (M2, M3, M4, M5, TOPMETAL1, TOPVIA1, VIA2, VIA3, VIA4, Device, Terminal, rect,
                  square, via_stack)

PITCH = 11.5
COLUMNS, ROWS = 8, 5
# VSS runs between the CSB and Y lines, because CSB floats on Cs through the conversion while Y ramps
LINE_OFFSETS = {"CSB": 1.0, "VSS": 2.6, "Y": 4.2, "OFSQ": 5.8, "X": 8.6}


def assignment():
    """Unit kinds by (column, row) of the inner block: point-symmetric pairs, so that Cs and Cf share the centre."""
    kinds = {}
    slots = [(column, row) for row in range(ROWS) for column in range(COLUMNS)]
    half = slots[:len(slots) // 2]
    pattern = ["Cf", "Cs", "Cf"] * 6 + ["Cofs", "dummy"]
    for (column, row), kind in zip(half, pattern):
        mirror = (COLUMNS - 1 - column, ROWS - 1 - row)
        kinds[(column, row)] = kind
        kinds[mirror] = "dummy" if kind in ("Cofs", "dummy") else kind
    return kinds


BOTTOM_NET = {"Cs": "CSB", "Cf": "Y", "Cofs": "OFSQ", "dummy": "X", "ring": "VSS"}


def build(library, unit, name="cap_array", swaps=()):
    """The array as one cell; `swaps` lists inner units drawn with another kind's bottom plate."""
    cell = gdstk.Cell(name)
    kinds = assignment()
    for position, kind in swaps:
        kinds[position] = kind
    (ux0, uy0), (ux1, uy1) = unit.bounding_box()
    size = 9.07
    plate = (0.125, 8.945)

    grid = {}
    for column in range(COLUMNS + 2):
        for row in range(ROWS + 2):
            inner = (column - 1, row - 1)
            kind = kinds.get(inner, "ring")
            grid[(column, row)] = kind
            cell.add(gdstk.Reference(unit, (column * PITCH, row * PITCH)))

    def top_net(kind):
        return "VSS" if kind == "ring" else "X"

    # top plates: straps between neighbours of the same net
    for (column, row), kind in grid.items():
        x, y = column * PITCH, row * PITCH
        for dx, dy in ((1, 0), (0, 1)):
            other = grid.get((column + dx, row + dy))
            if other is None or top_net(other) != top_net(kind):
                continue
            if dx:
                rect(cell, TOPMETAL1, x + plate[1] - 0.01, y + size / 2 - 1.0,
                     x + PITCH + plate[0] + 0.01, y + size / 2 + 1.0)
            else:
                rect(cell, TOPMETAL1, x + size / 2 - 1.0, y + plate[1] - 0.01,
                     x + size / 2 + 1.0, y + PITCH + plate[0] + 0.01)

    # X down to Metal4 at the corner above the centre row, between the centre columns
    corner_x = (COLUMNS // 2 + 1) * PITCH - (PITCH - size) / 2
    corner_y = (ROWS // 2 + 2) * PITCH - (PITCH - size) / 2
    # a band between the plates, flush with their edges so that it leaves no notch (TM1.a)
    gap_low = corner_y - (PITCH - plate[1] + plate[0]) / 2
    rect(cell, TOPMETAL1, corner_x - PITCH / 2, gap_low, corner_x + PITCH / 2, gap_low + PITCH - plate[1] + plate[0])
    square(cell, TOPVIA1, corner_x, corner_y, 0.42)
    square(cell, M5, corner_x, corner_y, 0.66)
    square(cell, VIA4, corner_x, corner_y, 0.19)
    x_line_y = (ROWS // 2 + 1) * PITCH + LINE_OFFSETS["X"]
    rect(cell, M4, corner_x - 0.15, x_line_y - 0.15, corner_x + 0.15, corner_y + 0.2)

    # bottom plates down to one Metal4 line per net under each row
    columns_x = {net: -2.0 - index * 1.5 for index, net in enumerate(["CSB", "VSS", "Y", "OFSQ", "X"])}
    for row in range(ROWS + 2):
        nets = {}
        for column in range(COLUMNS + 2):
            kind = grid[(column, row)]
            net = BOTTOM_NET[kind]
            x = column * PITCH + size / 2
            y = row * PITCH + LINE_OFFSETS[net]
            square(cell, VIA4, x, y, 0.19)
            nets.setdefault(net, []).append(x)
        if row == ROWS // 2 + 1:
            nets.setdefault("X", []).append(corner_x)
        for net, xs in nets.items():
            y = row * PITCH + LINE_OFFSETS[net]
            rect(cell, M4, columns_x[net] - 0.2, y - 0.15, max(xs) + 0.2, y + 0.15)
            square(cell, VIA3, columns_x[net], y, 0.19)

    # ring's top plates to VSS beside the array
    tab_y = PITCH / 2 - 0.5
    rect(cell, TOPMETAL1, columns_x["VSS"] - 0.9, tab_y - 0.9, plate[0] + 1.0, tab_y + 0.9)
    square(cell, TOPVIA1, columns_x["VSS"], tab_y, 0.42)
    square(cell, M5, columns_x["VSS"], tab_y, 0.66)
    via_stack(cell, columns_x["VSS"], tab_y, "m5", "m3")

    # Metal3 columns down to the ports below
    bottom = uy0 - 2.0
    top = (ROWS + 1) * PITCH + max(LINE_OFFSETS.values()) + 0.3
    terminals = []
    for net, x in columns_x.items():
        rect(cell, M3, x - 0.2, bottom - 0.2, x + 0.2, top)
        square(cell, VIA2, x, bottom, 0.19)
        square(cell, M2, x, bottom, 0.34)
        terminals.append(Terminal(net, x, bottom, "bottom", "m2"))
    library.add(cell)
    return Device(name, cell, terminals), kinds
