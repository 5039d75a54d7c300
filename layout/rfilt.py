import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]

import pya
import sg13g2_pycell_lib  # registers the SG13_dev library

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("rfilt")

layers = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "metal2": (10, 0),
    "psd": (14, 0), "via1": (19, 0), "via2": (29, 0), "metal3": (30, 0), "metal3_pin": (30, 2),
    "nwell": (31, 0), "thick_oxide": (44, 0), "via3": (49, 0), "metal4": (50, 0), "metal5": (67, 0),
    "via4": (66, 0), "top_via1": (125, 0), "top_metal1": (126, 0),
}
layers = {name: layout.layer(*number) for name, number in layers.items()}

# metal2 tracks and metal3 risers stay under 0.3 um, clear of the wide-line spacing rules
pitch = 0.6
wire = 0.29
half = wire / 2


def box(layer, x1, y1, x2, y2):
    top.shapes(layers[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, size=wire):
    x, y = round(x / 0.005) * 0.005, round(y / 0.005) * 0.005
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via1(x, y):
    square("metal1", x, y)
    square("via1", x, y, 0.19)
    square("metal2", x, y)


def via2(x, y):
    square("metal2", x, y)
    square("via2", x, y, 0.19)
    square("metal3", x, y)


def via_stack(x, y, top_metal):
    square("via3", x, y, 0.19)
    square("metal4", x, y, 0.6)
    square("via4", x, y, 0.19)
    if top_metal:
        square("metal5", x, y, 1.5)
        for dx in (-0.42, 0.42):
            for dy in (-0.42, 0.42):
                square("top_via1", x + dx, y + dy, 0.42)
        square("top_metal1", x, y, 2.2)


def contact_column(x, y1, y2):
    count = int((y2 - y1 - 0.30) / 0.36) + 1
    first = (y1 + y2) / 2 - (count - 1) * 0.18
    for index in range(count):
        square("cont", x, first + index * 0.36, 0.16)


def contact_row(x1, x2, y):
    count = int((x2 - x1) / 0.36)
    for index in range(count + 1):
        square("cont", x1 + index * (x2 - x1) / count, y, 0.16)


def port(layer, net, x1, y1, x2, y2):
    box(layer, x1, y1, x2, y2)
    centre = pya.DVector((x1 + x2) / 2, (y1 + y2) / 2)
    top.shapes(layers[layer]).insert(pya.DText(net, pya.DTrans(centre)))


pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    return pcells[key]


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))


def advance(item):
    kind = item[0]
    if kind == "gap":
        return item[1]
    if kind in ("ntap", "ptap"):
        return 1.6
    _, w, l, ng, strips, gate = item
    # pmos pSD edges then stand 0.44 um apart, over the 0.31 um of pSD.b
    return ng * (l + 0.38) + 0.3 + (0.8 if kind == "p" else 0.6)


# one row of devices and taps, actives aligned at y
def place_row(y, items):
    terminals, extents, x = [], [], 0.0
    for item in items:
        kind = item[0]
        if kind == "gap":
            x += advance(item)
            extents.append(None)
            continue
        if kind in ("ntap", "ptap"):
            _, net, height = item
            box("activ", x, y, x + 0.6, y + height)
            if kind == "ptap":
                box("psd", x - 0.1, y - 0.1, x + 0.7, y + height + 0.1)
            contact_column(x + 0.3, y, y + height)
            box("metal1", x + 0.3 - half, y + 0.02, x + 0.3 + half, y + height - 0.02)
            terminals.append(("strip", x + 0.3, y + height, net))
            extents.append((x, y, x + 0.6, y + height))
            x += advance(item)
            continue
        _, w, l, ng, strips, gate = item
        device = pcell("pmosHV" if kind == "p" else "nmosHV", w=w * 1e-6, l=l * 1e-6, ng=ng)
        place(device, x, y)
        finger = w / ng
        for index, net in enumerate(strips):
            if net:
                terminals.append(("strip", x + 0.15 + index * (l + 0.38), y + finger, net))
        # the PCell has no gate contact: poly is run out below the active
        for index in range(ng):
            centre = x + 0.34 + l / 2 + index * (l + 0.38)
            width = max(l, 0.3)
            box("poly", centre - width / 2, y - 0.62, centre + width / 2, y - 0.1)
            square("cont", centre, y - 0.40, 0.16)
            square("metal1", centre, y - 0.40)
            terminals.append(("gate", centre, y - 0.40, gate))
        extents.append((x, y, x + ng * (l + 0.38) + 0.3, y + finger))
        x += advance(item)
    return terminals, extents


tracks = {}


def connect(levels, terminals, kind):
    for terminal_kind, x, start, net in terminals:
        if terminal_kind != kind:
            continue
        level = levels[net]
        if kind == "strip":
            box("metal1", x - 0.08, start - 0.02, x + 0.08, level)
        else:
            box("metal1", x - half, start, x + half, level)
        via1(x, level)
        tracks.setdefault((net, level), []).append(x)


def span(extents, first=0, last=None):
    chosen = [extent for extent in extents[first:last] if extent]
    return (min(e[0] for e in chosen), min(e[1] for e in chosen),
            max(e[2] for e in chosen), max(e[3] for e in chosen))


def nwell(area, margin=0.7):
    box("nwell", area[0] - margin, area[1] - margin, area[2] + margin, area[3] + margin)


# interleave unit kinds in proportion to their counts
def interleave(counts):
    total = sum(counts.values())
    placed = {name: 0 for name in counts}
    order = []
    for index in range(total):
        name = max(counts, key=lambda n: counts[n] * (index + 1) / total - placed[n])
        placed[name] += 1
        order.append(name)
    return order


def with_taps(units, tap, every):
    row = []
    for index, unit in enumerate(units):
        if index % every == 0:
            row.append(tap)
        row.append(unit)
    return row + [tap]


# a series stack is one device of ng fingers whose inner strips are left open, drawn in two
# halves with a tap between them to keep every n+ area within 20 um of a substrate tie
def stack(kind, ng, first, middle, last, gate):
    halves = [[first] + [None] * (ng // 2 - 1) + [middle], [middle] + [None] * (ng // 2 - 1) + [last]]
    return [(kind, ng // 2, 5, ng // 2, strips, gate) for strips in halves]


def mirror_row(units, counts, block, tap):
    left = interleave(counts)
    names = ["dummy"] + left
    row = with_taps([units[name] for name in names], tap, 3)
    row += [block[0], tap, block[1], tap]
    right = [units[name] for name in left[::-1] + ["dummy"]]
    return row + with_taps(right, tap, 3)[1:]


# nmos mirror: ten diode units, four boost units and the sink stack of ten, w 1 l 5 each
ground_tap = ("ptap", "GND", 1)
nmos_units = {
    "diode": ("n", 1, 5, 1, ["GND", "nbias"], "nbias"),
    "boost": ("n", 1, 5, 1, ["GND", "boostn"], "nbias"),
    "dummy": ("n", 1, 5, 1, ["GND", "GND"], "GND"),
}
sink = stack("n", 10, "GND", "sinkmid", "REFIN", "nbias")
nmos_row = mirror_row(nmos_units, {"diode": 5, "boost": 2}, sink, ground_tap)
nmos_row += [("n", 1, 0.45, 1, ["REFIN", "boostn"], "BYP_H"), ground_tap]

# pmos mirror: ten diode, ten copy and four boost units around the feed stack of ten
supply_tap = ("ntap", "VIN", 1)
pmos_units = {
    "diode": ("p", 1, 5, 1, ["VIN", "IBIAS"], "IBIAS"),
    "copy": ("p", 1, 5, 1, ["VIN", "nbias"], "IBIAS"),
    "boost": ("p", 1, 5, 1, ["VIN", "boostp"], "IBIAS"),
    "dummy": ("p", 1, 5, 1, ["VIN", "VIN"], "VIN"),
}
feed = stack("p", 10, "VIN", "feedmid", "gate", "IBIAS")
pmos_row = mirror_row(pmos_units, {"diode": 5, "copy": 5, "boost": 2}, feed, supply_tap)
pmos_row += [("p", 1, 0.45, 1, ["gate", "boostp"], "BYPB_H"), supply_tap]

# mr at the centre of the 80 units of mb, nine rows of nine, a tap beside every unit
array_tap = ("ptap", "GND", 2)
unit_mb = ("n", 2, 20, 1, ["REFIN", "gate"], "gate")
unit_mr = ("n", 2, 20, 1, ["REFIN", "REFF"], "gate")
unit_dummy = ("n", 2, 20, 1, ["GND", "GND"], "GND")
array_size = 9
array_rows = []
for index in range(array_size):
    units = [unit_mb] * array_size
    if index == array_size // 2:
        units[array_size // 2] = unit_mr
    array_rows.append(with_taps([unit_dummy] + units + [unit_dummy], array_tap, 1))
middle_row = array_rows[array_size // 2]
reff_x = sum(advance(item) for item in middle_row[:middle_row.index(unit_mr)]) + 0.15 + 20.38

# bypass switches just left of the reff riser, the pmos in a well on refin
switches = [
    ("ntap", "REFIN", 2),
    ("p", 2, 0.45, 1, ["REFIN", "REFF"], "BYPB_H"),
    ("ntap", "REFIN", 2),
    ("gap", 2.8),
    ("ptap", "GND", 2),
    ("n", 2, 0.45, 1, ["REFIN", "REFF"], "BYP_H"),
    ("ptap", "GND", 2),
]
switches.insert(0, ("gap", reff_x - 2.0 - sum(advance(item) for item in switches)))

# rows bottom to top; the guard ring around mr and mb takes a slot in two channels
riser_nets = ["GND", "VIN", "IBIAS", "nbias", "gate", "REFIN", "BYP_H", "BYPB_H", "REFF"]
local_nets = ["sinkmid", "feedmid", "boostp", "boostn"]
rows = [(nmos_row, False), (pmos_row, False)]
rows += [(row, index == 0) for index, row in enumerate(array_rows)]
rows += [(switches, True)]


def nets_of(terminals, kind):
    return sorted({t[3] for t in terminals if t[0] == kind}, key=(riser_nets + local_nets).index)


y, below, placed, ring_levels = 1.0, [], [], []
for items, ring in rows + [(None, False)]:
    lower = nets_of(below, "strip")
    connect({net: y + pitch * (index + 1) for index, net in enumerate(lower)}, below, "strip")
    y += pitch * len(lower)
    if ring:
        ring_levels.append(y + 0.5)
        y += 1.4
    if items is None:
        break
    gates = sorted({item[5] for item in items if item[0] in "np"}, key=(riser_nets + local_nets).index)
    row_y = y + pitch * len(gates) + 1.2
    below, extents = place_row(row_y, items)
    connect({net: y + pitch * (index + 1) for index, net in enumerate(gates)}, below, "gate")
    placed.append(extents)
    y = max(extent[3] for extent in extents if extent)
channel_top = y

# wells and thick oxide
nwell(span(placed[1]))
nwell(span(placed[2 + array_size], 1, 4))

devices = span(sum(placed, []))
right = devices[2]
risers = {net: -1.5 - pitch * index for index, net in enumerate(riser_nets[:-1])}
risers["REFF"] = reff_x
ring_left, ring_right = min(risers.values()) - 1.2, span(sum(placed[2:2 + array_size], []))[2] + 1.5
box("thick_oxide", ring_left - 1.0, devices[1] - 1.0, right + 1.0, devices[3] + 1.0)

# guard ring around mr and mb
ring_bottom, ring_top = ring_levels
for x1, y1, x2, y2 in ((ring_left, ring_bottom, ring_right, ring_bottom + 0.6),
                       (ring_left, ring_top, ring_right, ring_top + 0.6),
                       (ring_left, ring_bottom, ring_left + 0.6, ring_top + 0.6),
                       (ring_right - 0.6, ring_bottom, ring_right, ring_top + 0.6)):
    box("activ", x1, y1, x2, y2)
    box("metal1", x1 + 0.05, y1 + 0.05, x2 - 0.05, y2 - 0.05)
    box("psd", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
for level in ring_levels:
    contact_row(ring_left + 0.3, ring_right - 0.3, level + 0.3)
    via1(risers["GND"], level + 0.3)
    via2(risers["GND"], level + 0.3)
    box("metal2", risers["GND"] - half, level + 0.3 - half, risers["GND"] + 0.5, level + 0.3 + half)
count = int((ring_top - ring_bottom) / 0.4)
for x in (ring_left + 0.3, ring_right - 0.3):
    for index in range(1, count):
        square("cont", x, ring_bottom + 0.3 + index * (ring_top - ring_bottom) / count, 0.16)

# filter capacitor: twenty units on one metal5 sheet, top plates strapped on topmetal1
cap_pitch, cap_columns, cap_rows = 52.0, 5, 4
stack_y = channel_top + 2.0
sheet_y = stack_y + 3.3
cap_x = round((right - (cap_pitch * (cap_columns - 1) + 50.0)) / 2)
cap_y = sheet_y + 0.6
unit = pcell("cmim", w=50e-6, l=50e-6)
for column in range(cap_columns):
    for row in range(cap_rows):
        place(unit, cap_x + cap_pitch * column, cap_y + cap_pitch * row)
sheet_right = cap_x + cap_pitch * (cap_columns - 1) + 50.6
sheet_top = cap_y + cap_pitch * (cap_rows - 1) + 50.6
box("metal5", cap_x - 0.6, sheet_y, sheet_right, sheet_top)
box("metal5", risers["GND"] - 0.5, sheet_y, cap_x, sheet_y + 3.0)
for column in range(cap_columns):
    x = cap_x + cap_pitch * column
    for row in range(cap_rows):
        y = cap_y + cap_pitch * row
        if column + 1 < cap_columns:
            box("top_metal1", x + 48.57, y + 23.0, x + cap_pitch + 1.43, y + 27.0)
        if row + 1 < cap_rows:
            box("top_metal1", x + 23.0, y + 48.57, x + 27.0, y + cap_pitch + 1.43)


via_stack(reff_x, stack_y, True)
box("top_metal1", reff_x - 1.1, stack_y, reff_x + 1.1, cap_y + 1.43)
ground_y = sheet_y + 1.5
via_stack(risers["GND"], ground_y, False)

# metal2 tracks onto the metal3 risers
reach = {"GND": ring_levels + [ground_y], "REFF": [stack_y]}
for (net, level), xs in tracks.items():
    if net in local_nets:
        box("metal2", min(xs) - half, level - half, max(xs) + half, level + half)
        continue
    xs = list(xs) + [risers[net]]
    via2(risers[net], level)
    reach.setdefault(net, []).append(level)
    # a lone via keeps the 0.144 um2 of M2.d
    box("metal2", min(xs) - half, level - half, max(max(xs) + half, min(xs) + 0.5), level + half)

for net, levels in reach.items():
    x = risers[net]
    box("metal3", x - half, min(levels) - half, x + half, max(levels) + half)
    if net == "REFF":
        port("metal3_pin", net, x - half, channel_top, x + half, stack_y - 0.5)
    elif net in ("VIN", "GND", "REFIN", "IBIAS", "BYP_H", "BYPB_H"):
        port("metal3_pin", net, x - half, min(levels) - half, x + half, max(levels) + half)

layout.write(sys.argv[1])
