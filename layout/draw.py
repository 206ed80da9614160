"""Placement and wiring primitives of the core layout: devices in rows, channels, spines."""

import gdstk

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
SUBSTRATE = (40, 0)
TGO = (44, 0)
M1 = (8, 0)
M1_PIN = (8, 2)
VIA1 = (19, 0)
M2 = (10, 0)
VIA2 = (29, 0)
M3 = (30, 0)
VIA3 = (49, 0)
M4 = (50, 0)
VIA4 = (66, 0)
M5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)

PITCH = 0.9
WIRE = 0.3
RISER = 0.26
VIA = 0.19
GAP = 1.0
ISOLATION = 4


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 4)


def rect(cell, layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = (snap(v) for v in (x0, y0, x1, y1))
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    x, y = snap(x), snap(y)
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via_stack(cell, x, y, top, bottom="m2"):
    """Stacked vias at one point from metal `top` down to metal `bottom` (m1 to m5)."""
    levels = ["m1", "m2", "m3", "m4", "m5"]
    metals = [M1, M2, M3, M4, M5]
    vias = [VIA1, VIA2, VIA3, VIA4]
    low, high = levels.index(bottom), levels.index(top)
    for level in range(low, high + 1):
        square(cell, metals[level], x, y, 0.3 if level == 0 else 0.4)
    for level in range(low, high):
        square(cell, vias[level], x, y, VIA)


def boxes(cell, layer):
    found = set()
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.add((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return sorted(found)


class Terminal:
    def __init__(self, net, x, y, side, layer="m1"):
        self.net, self.x, self.y, self.side, self.layer = net, x, y, side, layer

    def moved(self, dx, dy):
        return Terminal(self.net, self.x + dx, self.y + dy, self.side, self.layer)


class Device:
    """A cell with its extra shapes and terminals, all relative to its origin."""

    def __init__(self, name, cell, terminals, extra=None):
        self.name, self.cell, self.terminals = name, cell, terminals
        self.extra = extra or gdstk.Cell(f"{name}_extra")
        boxes_found = [b for b in (cell.bounding_box(), self.extra.bounding_box()) if b]
        self.x0 = min(b[0][0] for b in boxes_found)
        self.y0 = min(b[0][1] for b in boxes_found)
        self.x1 = max(b[1][0] for b in boxes_found)
        self.y1 = max(b[1][1] for b in boxes_found)


def mos(name, part, d, g, s, high_voltage=False):
    """A MOS PCell, sources and drains brought out below, the gate above."""
    extra = gdstk.Cell(f"{name}_extra")
    strips = [b for b in boxes(part, M1) if b[3] - b[1] > 0.2]
    fingers = boxes(part, GATPOLY)
    terminals = []

    # drains and sources below
    for index, (x0, y0, x1, y1) in enumerate(strips):
        center = (x0 + x1) / 2
        shift = -0.1 if index == 0 else 0.1 if index == len(strips) - 1 else 0.0
        pad = center + shift
        rect(extra, M1, center - 0.08, -0.4, center + 0.08, y0 + 0.01)
        rect(extra, M1, pad - 0.15, -0.55, pad + 0.15, -0.25)
        terminals.append(Terminal(d if index % 2 == 0 else s, pad, -0.4, "bottom"))

    # gate above, one bar over every finger
    left = min(f[0] for f in fingers)
    right = max(f[2] for f in fingers)
    top = max(f[3] for f in fingers)
    center = (left + right) / 2
    rect(extra, GATPOLY, min(left, center - 0.15), top - 0.01, max(right, center + 0.15), top + 0.42)
    square(extra, CONT, center, top + 0.21, 0.16)
    square(extra, M1, center, top + 0.21, 0.3)
    terminals.append(Terminal(g, center, top + 0.21, "top"))
    if high_voltage:
        (x0, y0, x1, y1), = boxes(part, TGO)
        rect(extra, TGO, x0, y0, x1, top + 0.76)
    return Device(name, part, terminals, extra)


def resistor(name, part, a, b):
    """An rppd PCell with an odd number of bends, both ends below."""
    pins = boxes(part, M1_PIN)
    assert len(pins) == 2 and all(p[3] < 0 for p in pins), f"{name}: ends must both be below"
    terminals = [Terminal(net, (p[0] + p[2]) / 2, (p[1] + p[3]) / 2, "bottom") for net, p in zip((a, b), pins)]
    return Device(name, part, terminals)


def tap(name, part, net):
    extra = gdstk.Cell(f"{name}_extra")
    (x0, y0, x1, y1) = boxes(part, M1)[0]
    x, y = (x0 + x1) / 2, (y0 + y1) / 2
    if x1 - x0 < 0.3:
        square(extra, M1, x, y, 0.3)
    return Device(name, part, [Terminal(net, x, y, "bottom")], extra)


def capacitor(name, part, plus, minus):
    """A cap_cmim PCell, its top plate and bottom plate brought down to Metal2 below."""
    extra = gdstk.Cell(f"{name}_extra")
    (mx0, my0, mx1, my1), = boxes(part, (36, 0))
    (tx0, ty0, tx1, ty1), = boxes(part, TOPMETAL1)
    (bx0, by0, bx1, by1), = boxes(part, M5)

    # bottom plate: a Metal5 tab at the left
    rect(extra, M5, bx0, by0 - 2.0, bx0 + 1.0, by0 + 0.01)
    bottom_x, bottom_y = bx0 + 0.5, by0 - 1.5
    via_stack(extra, bottom_x, bottom_y, "m5")

    # top plate: a TopMetal1 tab at the right, down to Metal5 clear of the bottom plate
    top_x, top_y = tx1 - 0.85, by0 - 2.8
    rect(extra, TOPMETAL1, tx1 - 1.7, ty0 + 0.01, tx1, top_y - 0.85)
    square(extra, TOPVIA1, top_x, top_y, 0.42)
    square(extra, M5, top_x, top_y, 0.66)
    via_stack(extra, top_x, top_y, "m5")
    terminals = [Terminal(minus, bottom_x, bottom_y, "bottom", "m2"),
                 Terminal(plus, top_x, top_y, "bottom", "m2")]
    return Device(name, part, terminals, extra)


def guard_ring(cell, x0, y0, x1, y1, width=0.6):
    """A p+ substrate ring with its contacts and Metal1."""
    for (a, b, c, d) in ((x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
                         (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)):
        rect(cell, ACTIV, a, b, c, d)
        rect(cell, SUBSTRATE, a, b, c, d)
        rect(cell, PSD, a - 0.1, b - 0.1, c + 0.1, d + 0.1)
        rect(cell, M1, a, b, c, d)
        # corners belong to the horizontal sides only
        horizontal = c - a > d - b
        start = 0.3 if horizontal else width + 0.3
        length = (c - a if horizontal else d - b) - 2 * start
        for index in range(int(length / 0.5) + 1):
            offset = start + index * 0.5
            if horizontal:
                square(cell, CONT, a + offset, (b + d) / 2, 0.16)
            else:
                square(cell, CONT, (a + c) / 2, b + offset, 0.16)


def tied(devices, gap, tie):
    """The devices with a tie at each end and one wherever the run since the last tie passes 25 um."""
    row, run = [tie(0)], 0.0
    for device in devices:
        width = device.x1 - device.x0 + gap
        if run + width > 25.0 and run > 0:
            row.append(tie(len(row)))
            run = 0.0
        row.append(device)
        run += width
    row.append(tie(len(row)))
    return row


class Block:
    """Rows of devices, each with a channel of Metal3 tracks below and above, joined by Metal2 spines.

    Drains, sources, resistor and capacitor ends rise on Metal2 to the channel below their row, gates to
    the channel above. A net that is used in more than one channel, or is a port, gets a spine at the right.
    """

    def __init__(self, name, ports, ring=False, pitch=PITCH, isolated=(), shielded=()):
        self.name, self.ports, self.ring, self.pitch = name, list(ports), ring, pitch
        # an isolated net's track has an empty slot on each side; a shielded one has a VSS track there
        self.shielded = set(shielded)
        self.isolated = set(isolated) | self.shielded
        self.rows = []

    def row(self, devices, well=None, taps="p", gap=GAP, right=False):
        # a right-aligned row ends beside the spines, so its tracks stay short
        self.rows.append((devices, well, taps, gap, right))

    def build(self, library, ptap, ntap, spine_order=None):
        cell = gdstk.Cell(self.name)
        placed = []      # (row index, terminal) in block coordinates
        row_boxes = []
        y = 0.0

        # place each row's devices left to right
        layouts = []
        for index, (devices, well, taps, gap, _) in enumerate(self.rows):
            row = list(devices)
            if taps == "p":
                # a substrate tie within 20 um of all n+ (LU.b)
                row = tied(devices, gap, lambda k: tap(f"{self.name}_t{index}_{k}", ptap, "VSS"))
            elif taps == "n":
                # a well tie within 20 um of all p+ in the well (LU.a)
                row = tied(devices, gap, lambda k: tap(f"{self.name}_n{index}_{k}", ntap, "VDD"))
            layouts.append(row)

        # channel contents first, to know each channel's height
        x_positions = []
        for row in layouts:
            x, positions = 0.0, []
            for device in row:
                positions.append(snap(x - device.x0, 0.01))
                x += device.x1 - device.x0 + self.rows[len(x_positions)][3]
            x_positions.append(positions)
        width = max(p[-1] + d[-1].x1 for p, d in zip(x_positions, layouts))
        for index, row in enumerate(layouts):
            if self.rows[index][4]:
                shift = snap(width - x_positions[index][-1] - row[-1].x1, 0.01)
                x_positions[index] = [snap(x + shift, 0.01) for x in x_positions[index]]

        channels = {}
        for index, (row, positions) in enumerate(zip(layouts, x_positions)):
            for device, x in zip(row, positions):
                for terminal in device.terminals:
                    channels.setdefault((index, terminal.side), []).append((device, x, terminal))

        uses = {}
        for key, entries in channels.items():
            for _, _, terminal in entries:
                uses.setdefault(terminal.net, set()).add(key)
        spined = [net for net in uses if len(uses[net]) > 1 or net in self.ports]
        missing = [net for net in self.ports if net not in uses]
        assert not missing, f"{self.name}: ports without a device {missing}"
        if spine_order:
            spined.sort(key=lambda net: spine_order.index(net) if net in spine_order else len(spine_order))
        # each spine just right of the rows that it joins, a port's up to the top row
        right = [p[-1] + d[-1].x1 for p, d in zip(x_positions, layouts)]
        spine_x, taken = {}, []
        for net in spined:
            rows_used = [key[0] for key in uses[net]]
            low, high = min(rows_used), len(layouts) - 1 if net in self.ports else max(rows_used)
            x = snap(max(right[low:high + 1]) + 1.5, 0.01)

            # an isolated spine keeps four pitches to every other spine that runs beside it
            def clear(other_isolated):
                return ISOLATION * self.pitch if net in self.isolated or other_isolated else self.pitch

            while any(abs(x - other) < clear(other_isolated) - 0.01 and low <= other_high and other_low <= high
                      for other, other_low, other_high, other_isolated in taken):
                x = snap(x + self.pitch, 0.01)
            spine_x[net] = x
            taken.append((x, low, high, net in self.isolated))

        # tracks by left-edge packing, spined nets running to their spine
        tracks, shields = {}, []
        for key, entries in channels.items():
            spans = {}
            for _, x, terminal in entries:
                left, right = spans.get(terminal.net, (1e9, -1e9))
                spans[terminal.net] = (min(left, x + terminal.x), max(right, x + terminal.x))
            for net in spans:
                if net in spine_x:
                    spans[net] = (spans[net][0], spine_x[net])
            assigned, ends = {}, []
            for net, (left, right) in sorted(spans.items(), key=lambda item: item[1][0]):
                if net in self.isolated:
                    # its own slot between two empty ones, never shared
                    ends += [float("inf")] * 3
                    assigned[net] = (len(ends) - 2, left, right)
                    if net in self.shielded:
                        shields += [(key, len(ends) - 3, left, right, net), (key, len(ends) - 1, left, right, net)]
                    continue
                for slot, end in enumerate(ends):
                    if end + 0.8 < left:
                        ends[slot] = right
                        break
                else:
                    slot = len(ends)
                    ends.append(right)
                assigned[net] = (slot, left, right)
            tracks[key] = assigned

        # stack rows and channels upward
        track_y = {}
        for index, row in enumerate(layouts):
            below = tracks.get((index, "bottom"), {})
            above = tracks.get((index, "top"), {})
            low = min(d.y0 for d in row)
            high = max(d.y1 for d in row)
            below_shields = [slot for key, slot, _, _, _ in shields if key == (index, "bottom")]
            above_shields = [slot for key, slot, _, _, _ in shields if key == (index, "top")]
            count_below = 1 + max([slot for slot, _, _ in below.values()] + below_shields, default=-1)
            base = snap(y + count_below * self.pitch + 0.8 - low, 0.01)
            for net, (slot, left, right) in below.items():
                track_y[(index, "bottom", net)] = base + low - 0.8 - slot * self.pitch
            for net, (slot, left, right) in above.items():
                track_y[(index, "top", net)] = base + high + 0.8 + slot * self.pitch
            for key, slot, _, _, _ in shields:
                if key[0] == index:
                    sign = -1 if key[1] == "bottom" else 1
                    edge = low - 0.8 if key[1] == "bottom" else high + 0.8
                    track_y[(index, key[1], ("shield", slot))] = base + edge + sign * slot * self.pitch
            count_above = 1 + max([slot for slot, _, _ in above.values()] + above_shields, default=-1)
            for device, x in zip(row, x_positions[index]):
                cell.add(gdstk.Reference(device.cell, (x, base)))
                if device.extra.polygons:
                    cell.add(gdstk.Reference(device.extra, (x, base)))
                for terminal in device.terminals:
                    placed.append((index, terminal.moved(x, base)))
            row_boxes.append((x_positions[index][0] + row[0].x0, base + low,
                              x_positions[index][-1] + row[-1].x1, base + high))
            y = base + high + 0.8 + count_above * self.pitch + 1.2

            # one well over a pmos row and its taps
            if self.rows[index][1] == "n":
                # wide enough that the generated buried layer covers the taps' own (NBL.a)
                x0, y0, x1, y1 = row_boxes[-1]
                high = max(max(b[3] for b in boxes(d.cell, NWELL)) for d in row if boxes(d.cell, NWELL))
                rect(cell, NWELL, x0 - 1.3, base - 1.3, x1 + 1.3, base + max(high, 2.3))

        # risers to the tracks
        for index, terminal in placed:
            ty = track_y[(index, terminal.side, terminal.net)]
            if terminal.layer == "m1":
                square(cell, VIA1, terminal.x, terminal.y, VIA)
            rect(cell, M2, terminal.x - RISER / 2, min(ty, terminal.y) - 0.15,
                 terminal.x + RISER / 2, max(ty, terminal.y) + 0.15)
            square(cell, VIA2, terminal.x, ty, VIA)

        # tracks
        for (index, side), assigned in tracks.items():
            for net, (slot, left, right) in assigned.items():
                ty = track_y[(index, side, net)]
                rect(cell, M3, left - 0.15, ty - WIRE / 2, right + 0.15, ty + WIRE / 2)
                if net in spine_x:
                    square(cell, VIA2, spine_x[net], ty, VIA)

        # shields: VSS tracks beside a shielded net's track, run on to the VSS spine and across the
        # VSS spines beside the net's own spine
        for key, slot, left, right, net in shields:
            assert "VSS" in spine_x, f"{self.name}: a shield needs the VSS spine"
            ty = track_y[(key[0], key[1], ("shield", slot))]
            end = max(right, spine_x["VSS"])
            if net in spine_x:
                end = max(end, spine_x[net] + self.pitch)
                for side in (-1, 1):
                    square(cell, VIA2, spine_x[net] + side * self.pitch, ty, VIA)
            rect(cell, M3, left - 0.15, ty - WIRE / 2, end + 0.15, ty + WIRE / 2)
            square(cell, VIA2, spine_x["VSS"], ty, VIA)

        # guard ring around everything but the port stubs
        top = y
        if self.ring:
            bottom = -0.8
            ring = (-3.4, bottom - 1.2, max(spine_x.values(), default=width) + 1.2, top + 1.6)
            guard_ring(cell, *ring)
            top = ring[3] + 0.6

        # spines, ports running up out of the block
        self.terminals = []
        for net, x in spine_x.items():
            ys = [track_y[key] for key in track_y if key[2] == net or (net == "VSS" and key[2][0] == "shield")]
            high = top + 0.5 if net in self.ports else max(ys)
            rect(cell, M2, x - RISER / 2, min(ys) - 0.15, x + RISER / 2, high + 0.15)
            if net in self.shielded:
                shield_ys = ys + [track_y[(key[0], key[1], ("shield", slot))]
                                  for key, slot, _, _, owner in shields if owner == net]
                shield_top = max(top, max(shield_ys)) if net in self.ports else max(shield_ys)
                for side in (-1, 1):
                    shield_x = x + side * self.pitch
                    rect(cell, M2, shield_x - RISER / 2, min(shield_ys) - 0.15, shield_x + RISER / 2, shield_top + 0.15)
            if net in self.ports:
                self.terminals.append(Terminal(net, x, high, "top", "m2"))
        if self.ring and "VSS" in spine_x:
            square(cell, VIA1, spine_x["VSS"], ring[3] - 0.3, VIA)

        self.cell = cell
        return Device(self.name, cell, self.terminals)
