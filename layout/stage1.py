#!/usr/bin/env python3
"""First stage of the adc_driver with its trim DAC, drawn for sky130A, written to build/layout/stage1.gds."""
import pathlib

import klayout.db as db

# stage-1 devices: width per finger, fingers, length (um)
STAGE1 = {
    "tail": (8, 16, 1),
    "tail_diode": (8, 2, 1),
    "pair": (5, 32, 2),
    "load_diode": (2, 14, 20),
    "load": (2, 14, 20),
    "load_cm": (3, 1, 10),
    "cascode": (4, 2, 0.5),
}

# trim DAC devices, as ip/trim_dac.py types them
DAC = {
    "unit_source": (0.5, 1, 20),
    "unit_switch": (1, 1, 0.35),
    "inverter_p": (0.84, 1, 0.15),
    "inverter_n": (0.42, 1, 0.15),
    "replica_tail": (16, 1, 4),
    "replica": (5, 2, 2),
    "replica_load": (2, 1, 8),
}
DIVIDER = {"width": 1.41, "length": 23.02, "top": 6, "mid": 6, "bottom": 42}
BITS = 6
REFERENCE_UNITS = 40
DIFFERENCE_UNITS = 5
OUTPUT_UNITS = 4
DAC_ROWS = 3
LOAD_ROWS = 6

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "met2_label": (69, 5), "rpm": (86, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "lvtn": (125, 44),
}

SD = 0.5          # source or drain between gates
GAP = 0.4         # diffusion break
RISER = 0.26      # met2 riser width
BUS = 0.4         # met1 bus width
BUS_PITCH = 0.8
TRUNK_PITCH = 0.8
BLOCK_GAP = 2.5

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("stage1")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
lines = []        # (y, x_right, net): met1 from the net's trunk to x_right
cells = 0


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, name, x0, y0, x1, y1):
    cell.shapes(layer[name]).insert(db.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))


def cuts(cell, name, x0, y0, x1, y1, size, space):
    # as many cuts as fit, centred in the box
    columns = max(1, int((x1 - x0 + space) / (size + space) + 1e-6))
    rows = max(1, int((y1 - y0 + space) / (size + space) + 1e-6))
    left = (x0 + x1 - columns * size - (columns - 1) * space) / 2
    bottom = (y0 + y1 - rows * size - (rows - 1) * space) / 2
    centres = []
    for column in range(columns):
        for row in range(rows):
            x = left + column * (size + space)
            y = bottom + row * (size + space)
            rect(cell, name, x, y, x + size, y + size)
            centres.append((x + size / 2, y + size / 2))
    return centres


def via(cell, x, y):
    rect(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def pad(cell, x, y, met2=False):
    # mcon, met1 and via stacked on a li point
    rect(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect(cell, "met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    if met2:
        via(cell, x, y)


def new_cell():
    global cells
    cells += 1
    return layout.create_cell(f"part_{cells}")


def contact_column(cell, x, y0, y1, metal=True):
    """Licons, li and met1 on a source or drain; returns the riser point."""
    licons = cuts(cell, "licon", x - 0.085, y0 + 0.1, x + 0.085, y1 - 0.1, 0.17, 0.17)
    low, high = licons[0][1], licons[-1][1]
    rect(cell, "li", x - 0.085, low - 0.165, x + 0.085, high + 0.165)
    if not metal:
        return None
    mcons = cuts(cell, "mcon", x - 0.085, low - 0.085, x + 0.085, high + 0.085, 0.17, 0.19)
    rect(cell, "met1", x - 0.16, mcons[0][1] - 0.145, x + 0.16, mcons[-1][1] + 0.145)
    via(cell, x, mcons[0][1])
    return mcons[0][1]


def gate_head(cell, x, length, edge, down=False):
    """Poly head, licon, li, mcon, met1 and via beyond a gate end; returns the riser point."""
    sign = -1 if down else 1

    def band(near, far):
        return sorted((edge + sign * near, edge + sign * far))

    head = max(length, 0.27)
    rect(cell, "poly", x - head / 2, band(0.17, 0.5)[0], x + head / 2, band(0.17, 0.5)[1])
    rect(cell, "licon", x - 0.085, band(0.25, 0.42)[0], x + 0.085, band(0.25, 0.42)[1])
    rect(cell, "li", x - 0.085, band(0.165, 0.505)[0], x + 0.085, band(0.165, 0.505)[1])
    centre = edge + sign * 0.335
    pad(cell, x, centre, met2=True)
    return centre


def orient(pattern, devices):
    """Fingers as (left net, gate, right net, new diffusion), sharing a source or drain where they can."""
    placed, current = [], None
    for index, key in enumerate(pattern):
        source, gate, drain = devices[key]
        if current in (source, drain):
            left, start = current, False
        else:
            left, start = source, True
            if index + 1 < len(pattern):
                following = devices[pattern[index + 1]]
                if drain not in (following[0], following[2]) and source in (following[0], following[2]):
                    left = drain
        right = drain if left == source else source
        placed.append((left, gate, right, start))
        current = right
    return placed


def transistor_row(width, length, pattern, devices, pmos, lvt=False):
    """One diffusion row, gates contacted above, sources and drains taken down on met2."""
    cell = new_cell()
    down, up, segments = [], [], []
    x = 0
    for left, gate, right, start in orient(pattern, devices):
        if start:
            if segments:
                x += GAP
            segments.append([x, x])
            down.append((x + SD / 2, left))
            x += SD
        up.append((x + length / 2, gate))
        rect(cell, "poly", x, -0.13, x + length, width + 0.17)
        x += length
        down.append((x + SD / 2, right))
        x += SD
        segments[-1][1] = x

    for x0, x1 in segments:
        rect(cell, "diff", x0, 0, x1, width)
    right_end = segments[-1][1]
    rect(cell, "psdm" if pmos else "nsdm", -0.125, -0.125, right_end + 0.125, width + 0.125)
    rect(cell, "npc", 0, width + 0.15, right_end, width + 0.52)
    if lvt:
        rect(cell, "lvtn", -0.18, -0.18, right_end + 0.18, width + 0.18)

    down = [(x, contact_column(cell, x, 0, width), net) for x, net in down]
    up = [(x, gate_head(cell, x, length, width), net) for x, net in up]
    return cell, dict(box=(-0.2, -0.2, right_end + 0.2, width + 0.55), down=down, up=up, lines=[], tie=width / 2)


def fingers(name, sizes=STAGE1):
    return sizes[name][1]


def abba(first, second, count, unit=1, rows=1):
    """Interdigitated rows, ABBA on units of `unit` fingers, the second row starting BAAB."""
    per_row = 2 * count // unit // rows
    result = []
    for row in range(rows):
        keys = []
        for index in range(per_row):
            key = first if (index % 4 in (0, 3)) != (row % 2 == 1) else second
            keys += [key] * unit
        result.append(keys)
    return result


def centroid(counts, rows, columns):
    """Grid of device keys, each group symmetric about the centre, filled from the centre outwards."""
    grid = [["dummy"] * columns for _ in range(rows)]
    centre_row, centre_column = (rows - 1) / 2, (columns - 1) / 2
    left = dict(counts)
    slots = sorted(((r, c) for r in range(rows) for c in range(columns)),
                   key=lambda s: ((s[0] - centre_row) ** 2 + (s[1] - centre_column) ** 2, s))
    pairs = [s for s in slots if (s[0], s[1]) < (rows - 1 - s[0], columns - 1 - s[1])]
    odd = next((key for key in counts if left[key] % 2), None)
    if rows * columns % 2 and odd:
        grid[rows // 2][columns // 2] = odd
        left[odd] -= 1
    singles = [key for key in counts if left[key] % 2]
    if len(singles) % 2:
        singles.append("dummy")
    queue = [(singles[i], singles[i + 1]) for i in range(0, len(singles), 2)]
    for key in singles:
        if key != "dummy":
            left[key] -= 1
    total = {key: max(1, left[key] // 2) for key in counts}
    last = {key: -1 for key in counts}
    for step, (r, c) in enumerate(pairs):
        if queue:
            near, far = queue.pop(0)
        else:
            waiting = [key for key in counts if left[key] > 0]
            if not waiting:
                break
            # the group furthest behind its share, the least recent one on a tie
            near = far = max(waiting, key=lambda key: (left[key] / 2 / total[key], -last[key]))
            left[near] -= 2
            last[near] = step
        grid[r][c], grid[rows - 1 - r][columns - 1 - c] = near, far
    return grid


def dac_unit_row(keys, units):
    """Trim DAC units side by side: long source pairs under one vbp gate, switches below."""
    cell = new_cell()
    source_width, _, source_length = DAC["unit_source"]
    switch_width, _, switch_length = DAC["unit_switch"]
    strip = 3 * SD + 2 * switch_length
    pitch = strip + 0.4
    first = 2.5
    end = first + pitch * len(keys)
    bottom, gate_bottom = 1.6, 1.6 + SD
    gate_top = gate_bottom + source_length
    top_contact = gate_top + SD / 2
    down = []

    # vbp gate across the row, contacted at the left
    rect(cell, "poly", 0.4, gate_bottom, end - 0.1, gate_top)
    cuts(cell, "licon", 0.715, 2.45, 0.885, 3.45, 0.17, 0.17)
    rect(cell, "npc", 0.6, 2.3, 1.0, 3.6)
    rect(cell, "li", 0.715, 2.37, 0.885, 3.53)
    cuts(cell, "mcon", 0.715, 2.45, 0.885, 3.45, 0.17, 0.19)
    rect(cell, "met1", 0.64, 2.3, 0.96, 3.6)
    via(cell, 0.8, 2.5)
    down.append((0.8, 2.5, "vbp"))

    for index, key in enumerate(keys):
        x = first + index * pitch
        # source strips above the switch's outa and middle node
        a, b = x + SD / 2, x + 1.5 * SD + switch_length
        for centre in (a, b):
            rect(cell, "diff", centre - source_width / 2, bottom, centre + source_width / 2, gate_top + SD)
            contact_column(cell, centre, bottom, gate_bottom, metal=False)
            contact_column(cell, centre, gate_top, gate_top + SD, metal=False)
        rect(cell, "li", a - 0.085, top_contact - 0.165, b + 0.085, top_contact + 0.165)
        if key in ("dummy", "reference"):
            rect(cell, "li", b - 0.085, 0.335, b + 0.085, 1.765)
            pad(cell, b, 0.5, met2=True)
            down.append((b, 0.5, "vbp"))
        if key == "dummy":
            # every terminal on vbp, so that the pair is a shorted dummy
            rect(cell, "li", a - 0.085, 1.685, b + 0.085, 2.015)
            rect(cell, "li", (a + b) / 2 - 0.085, 1.685, (a + b) / 2 + 0.085, top_contact)
            continue
        rect(cell, "mcon", a - 0.085, 1.765, a + 0.085, 1.935)
        if key == "reference":
            continue
        outa, outb, sela, selb = units[key]
        rect(cell, "diff", x, 0, x + strip, switch_width)
        for gate_x, net in ((x + SD, sela), (x + 2 * SD + switch_length, selb)):
            rect(cell, "poly", gate_x, -0.17, gate_x + switch_length, switch_width + 0.13)
            centre = gate_x + switch_length / 2
            down.append((centre, gate_head(cell, centre, switch_length, 0, down=True), net))
        for centre, net in ((a, outa), (x + strip - SD / 2, outb)):
            down.append((centre, contact_column(cell, centre, 0, switch_width), net))
        contact_column(cell, b, 0, switch_width, metal=False)
        rect(cell, "li", b - 0.085, 0.1, b + 0.085, 1.935)

    rect(cell, "psdm", 0.3, -0.125, end, gate_top + SD + 0.125)
    rect(cell, "npc", first, -0.52, end, -0.15)
    rect(cell, "lvtn", first - 0.18, -0.18, end, switch_width + 0.18)
    rect(cell, "met1", 0.3, bottom, end, bottom + SD)
    info = dict(box=(0.2, -0.6, end + 0.2, gate_top + SD + 0.2), down=down, up=[],
                lines=[(bottom + SD / 2, end, "vdd")], tie=gate_bottom + 1, tap_below=True)
    return cell, info


def divider(taps, externals):
    """res_high_po string folded across a row of stripes, dummy stripes at both ends on vss."""
    cell = new_cell()
    width, length = DIVIDER["width"], DIVIDER["length"]
    pitch = width + 0.5
    count = len(taps) - 1
    stripes = count + 2
    down = []

    def head(x, y0, y1):
        centre = x + width / 2
        for offset in (-0.355, 0.355):
            rect(cell, "licon", centre + offset - 0.095, y0 + 0.1, centre + offset + 0.095, y0 + 2.1)
        rect(cell, "li", x, y0 + 0.02, x + width, y1 - 0.02)
        cuts(cell, "mcon", x + 0.15, y0 + 0.2, x + width - 0.15, y1 - 0.2, 0.17, 0.19)
        rect(cell, "met1", x + 0.05, y0 + 0.05, x + width - 0.05, y1 - 0.05)

    for stripe in range(stripes):
        x = stripe * pitch
        rect(cell, "poly", x, -2.3, x + width, length + 2.3)
        rect(cell, "polyres", x, 0, x + width, length)
        head(x, -2.3, 0)
        head(x, length, length + 2.3)
        resistor = stripe - 1
        if resistor < 0 or resistor >= count:
            via(cell, x + width / 2, length + 1.15)
            rect(cell, "met2", x + width / 2 - 0.2, -1.4, x + width / 2 + 0.2, length + 1.3)
            via(cell, x + width / 2, -1.15)
            down.append((x + width / 2, -1.15, "vss"))
            continue
        # even resistors join the next at the top, odd ones at the bottom
        if resistor + 1 < count:
            y0, y1 = (length, length + 2.3) if resistor % 2 == 0 else (-2.3, 0)
            rect(cell, "met1", x + 0.05, y0 + 0.05, x + pitch + width - 0.05, y1 - 0.05)
        bottom_net = taps[resistor] if resistor % 2 == 0 else taps[resistor + 1]
        if bottom_net in externals:
            via(cell, x + width / 2, -1.15)
            down.append((x + width / 2, -1.15, bottom_net))

    right = (stripes - 1) * pitch + width
    rect(cell, "rpm", -0.2, -2.5, right + 0.2, length + 2.5)
    rect(cell, "psdm", -0.11, -2.41, right + 0.11, length + 2.41)
    rect(cell, "npc", -0.095, -2.395, right + 0.095, length + 2.395)
    return cell, dict(box=(-0.3, -2.6, right + 0.3, length + 2.6), down=down, up=[], lines=[], tie=length / 2)


def buses(requests, edge, direction, x_offset):
    """Met1 bus per net beyond a row edge, met2 risers with vias onto it; returns the far edge."""
    nets = list(dict.fromkeys(net for _, _, net in requests))
    for index, net in enumerate(nets):
        y = edge + direction * (0.7 + index * BUS_PITCH)
        xs = [x + x_offset for x, _, n in requests if n == net]
        lines.append((y, max(xs) + 0.2, net))
        for x, start, n in requests:
            if n != net:
                continue
            x += x_offset
            low, high = sorted((start, y))
            rect(top, "met2", x - RISER / 2, low - 0.16, x + RISER / 2, high + 0.16)
            via(top, x, y)
    return edge + direction * (0.7 + len(nets) * BUS_PITCH) if nets else edge


def block(x, y, rows, well=None, tie="vss"):
    """Rows stacked with their buses, a tap ring round them and, for PMOS, an n-well."""
    y_start = y
    right = x + max(info["box"][2] - info["box"][0] for _, info in rows)
    tie_y = None
    implant = "nsdm" if well else "psdm"
    for index, (cell, info) in enumerate(rows):
        x0, y0, x1, y1 = info["box"]

        def tap_strip(y):
            # joined to the ring, for the latch-up distance
            rect(top, "tap", x - 0.8, y, right + 0.8, y + 0.41)
            rect(top, "li", x - 1.13, y + 0.08, right + 1.13, y + 0.33)
            rect(top, implant, x - 0.8, y - 0.125, right + 0.8, y + 0.535)
            cuts(top, "licon", x - 0.5, y + 0.12, right + 0.5, y + 0.29, 0.17, 0.33)

        if index:
            tap_strip(y + 0.4)
            y += 1.6
        # buses below, the row, buses above
        count_below = len(dict.fromkeys(net for *_, net in info["down"]))
        below = 1.4 if info.get("tap_below") else 0
        origin = y + (0.7 + count_below * BUS_PITCH if count_below else 0.3) + below - y0
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - x0, origin)))
        if below:
            tap_strip(origin + y0 - 1.0)
        buses([(rx - x0, ry + origin, net) for rx, ry, net in info["down"]], origin + y0 - below, -1, x)
        for line_y, line_x, net in info["lines"]:
            lines.append((line_y + origin, line_x - x0 + x, net))
        if tie_y is None:
            tie_y = origin + info["tie"]
        y = buses([(rx - x0, ry + origin, net) for rx, ry, net in info["up"]], origin + y1, 1, x)
        y += 0.8

    # tap ring
    inner = (x - 0.8, y_start - 0.8, right + 0.8, y)
    outer = (inner[0] - 0.41, inner[1] - 0.41, inner[2] + 0.41, inner[3] + 0.41)
    sides = [(outer[0], outer[1], outer[2], inner[1]), (outer[0], inner[3], outer[2], outer[3]),
             (outer[0], inner[1], inner[0], inner[3]), (inner[2], inner[1], outer[2], inner[3])]
    for x0, y0, x1, y1 in sides:
        rect(top, "tap", x0, y0, x1, y1)
        rect(top, implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    rect(top, "li", outer[0] + 0.08, outer[1] + 0.08, outer[2] - 0.08, inner[1] - 0.08)
    rect(top, "li", outer[0] + 0.08, inner[3] + 0.08, outer[2] - 0.08, outer[3] - 0.08)
    rect(top, "li", outer[0] + 0.08, outer[1] + 0.08, inner[0] - 0.08, outer[3] - 0.08)
    rect(top, "li", inner[2] + 0.08, outer[1] + 0.08, outer[2] - 0.08, outer[3] - 0.08)
    for x0, y0, x1, y1 in sides[:2]:
        cuts(top, "licon", x0 + 0.3, y0 + 0.12, x1 - 0.3, y1 - 0.12, 0.17, 0.33)
    for x0, y0, x1, y1 in sides[2:]:
        cuts(top, "licon", x0 + 0.12, y0 + 0.3, x1 - 0.12, y1 - 0.3, 0.17, 0.33)
    ring_x = (outer[0] + inner[0]) / 2
    pad(top, ring_x, tie_y)
    lines.append((tie_y, ring_x + 0.16, well or tie))
    if well:
        rect(top, "nwell", outer[0] - 0.2, outer[1] - 0.2, outer[2] + 0.2, outer[3] + 0.2)
    return outer[3] + BLOCK_GAP + 1.21, outer[2]


def with_dummies(keys):
    return ["dummy"] + keys + ["dummy"]


def group(sizes, key, pattern, devices, pmos, rail, lvt=False):
    width, _, length = sizes[key]
    return transistor_row(width, length, with_dummies(pattern), {**devices, "dummy": (rail,) * 3}, pmos, lvt)


# stage-1 devices as (source, gate, drain)
core = {
    "tail": ("vdd", "ibt1", "tail"), "tail_diode": ("vdd", "ibt1", "ibt1"),
    "pair_a": ("tail", "inp", "a1"), "pair_b": ("tail", "inn", "a2"),
    "cascode_a": ("c1", "vcasn", "a1"), "cascode_b": ("c2", "vcasn", "a2"),
    "load_diode": ("vss", "ibl1", "ibl1"), "load_a": ("vss", "ibl1", "c1"), "load_b": ("vss", "ibl1", "c2"),
    "cm_a": ("vss", "vcmfb1", "c1"), "cm_b": ("vss", "vcmfb1", "c2"),
}
signals = [f"d{bit}" for bit in range(BITS - 1, -1, -1)] + ["search"]
trim = {
    "replica_bias": ("vdd", "ibdac", "ibdac"), "replica_tail": ("vdd", "ibdac", "common"),
    "replica_a": ("common", "gate_a", "drain_a"), "replica_b": ("common", "gate_b", "drain_b"),
    "mirror_a": ("vss", "drain_a", "drain_a"), "mirror_b": ("vss", "drain_a", "drain_b"),
    "difference": ("vss", "drain_b", "drain_b"), "difference_out": ("vss", "drain_b", "vbp"),
    **{f"p_{s}": ("vdd", s, f"{s}_b") for s in signals},
    **{f"n_{s}": ("vss", s, f"{s}_b") for s in signals},
}
units = {f"bit{bit}": ("c1", "c2", f"d{bit}_b", f"d{bit}") for bit in range(BITS)}
units["search"] = ("c2", "vss", "search_b", "search")

# divider taps, vcm at the top of the string
taps = (["vcm"] + [f"top_{i}" for i in range(1, DIVIDER["top"])] + ["gate_a"]
        + [f"mid_{i}" for i in range(1, DIVIDER["mid"])] + ["gate_b"]
        + [f"bot_{i}" for i in range(1, DIVIDER["bottom"])] + ["vss"])

# rows, grouped by well; mirrors share a row, so they must share finger width and length
assert STAGE1["tail"][::2] == STAGE1["tail_diode"][::2] and STAGE1["load"][::2] == STAGE1["load_diode"][::2]
tail_fingers, diode_fingers = fingers("tail"), fingers("tail_diode")
tail_rows = [group(STAGE1, "tail", ["tail"] * (tail_fingers // 2) + ["tail_diode"] * diode_fingers
                   + ["tail"] * (tail_fingers - tail_fingers // 2), core, True, "vdd")]
pair_rows = [group(STAGE1, "pair", keys, core, True, "tail", lvt=True)
             for keys in abba("pair_a", "pair_b", fingers("pair"), unit=2, rows=2)]
load_grid = centroid({"load_diode": fingers("load_diode"), "load_a": fingers("load"), "load_b": fingers("load")},
                     LOAD_ROWS, -(-(fingers("load_diode") + 2 * fingers("load")) // LOAD_ROWS))
core_n_rows = ([group(STAGE1, "load", keys, core, False, "vss") for keys in load_grid]
               + [group(STAGE1, "load_cm", keys, core, False, "vss") for keys in abba("cm_a", "cm_b", fingers("load_cm"))]
               + [group(STAGE1, "cascode", keys, core, False, "vss")
                  for keys in abba("cascode_a", "cascode_b", fingers("cascode"))])

unit_counts = {f"bit{bit}": 2 ** bit for bit in range(BITS)}
unit_counts.update(search=1, reference=REFERENCE_UNITS)
dac_grid = centroid(unit_counts, DAC_ROWS, -(-(sum(unit_counts.values()) + 1) // DAC_ROWS))
dac_rows = [dac_unit_row(with_dummies(keys), units) for keys in dac_grid]
replica_rows = [group(DAC, "replica", keys, trim, True, "common", lvt=True)
                for keys in abba("replica_a", "replica_b", fingers("replica", DAC))]
dac_p_rows = [group(DAC, "replica_tail", ["replica_bias", "replica_tail"], trim, True, "vdd"),
              group(DAC, "inverter_p", [f"p_{s}" for s in signals], trim, True, "vdd")]
difference = ["difference", "difference_out"] * OUTPUT_UNITS + ["difference"] * (DIFFERENCE_UNITS - OUTPUT_UNITS)
difference = ["mirror_a"] + difference + ["mirror_b"]
dac_n_rows = [group(DAC, "replica_load", difference, trim, False, "vss"),
              transistor_row(*DAC["inverter_n"][::2], [f"n_{s}" for s in signals], trim, False)]
divider_rows = [divider(taps, {"vcm", "gate_a", "gate_b", "vss"})]

# floorplan, bottom to top: divider, DAC support, DAC units, loads and cascodes, pair, tail
y, width = 0, 0
for rows, well in ((divider_rows, None), (dac_n_rows, None), (dac_p_rows, "vdd"), (replica_rows, "common"),
                   (dac_rows, "vdd"), (core_n_rows, None), (pair_rows, "tail"), (tail_rows, "vdd")):
    y, right = block(0, y, rows, well)
    width = max(width, right)

# routing channel at the left: one met2 trunk per net, met1 lines into the blocks
ports = "inp inn a1 a2 vcmfb1 vcasn ibt1 ibl1 ibdac vcm d5 d4 d3 d2 d1 d0 search vdd vss".split()
nets = ports + sorted({net for *_, net in lines} - set(ports))
for index, net in enumerate(nets):
    x = -2.2 - index * TRUNK_PITCH
    ys = [line_y for line_y, _, n in lines if n == net]
    rect(top, "met2", x - BUS / 2, min(ys) - 0.2, x + BUS / 2, max(ys) + 0.2)
    for line_y, right, n in lines:
        if n == net:
            rect(top, "met1", x - BUS / 2, line_y - BUS / 2, right, line_y + BUS / 2)
            via(top, x, line_y)
    if net in ports:
        top.shapes(layer["met2_label"]).insert(db.DText(net, db.DTrans(db.DVector(x, max(ys)))))

top.flatten(-1, True)
target = pathlib.Path(__file__).resolve().parent.parent / "build/layout/stage1.gds"
target.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(target))
box = top.dbbox()
print(f"stage1: {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():.0f} um2")
