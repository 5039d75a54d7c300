import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]

import pya
import sg13g2_pycell_lib  # registers the SG13_dev library

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("ota")

layers = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "metal2": (10, 0),
    "metal2_pin": (10, 2), "psd": (14, 0), "via1": (19, 0), "via2": (29, 0), "metal3": (30, 0),
    "metal3_pin": (30, 2), "nwell": (31, 0), "thick_oxide": (44, 0),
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


def contact_column(x, y1, y2):
    count = int((y2 - y1 - 0.30) / 0.36) + 1
    first = (y1 + y2) / 2 - (count - 1) * 0.18
    for index in range(count):
        square("cont", x, first + index * 0.36, 0.16)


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


# one row of devices and taps, actives aligned at y
def place_row(y, items):
    terminals, extents, x = [], [], 0.0
    for item in items:
        kind = item[0]
        if kind == "gap":
            x += item[1]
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
            x += 1.6
            continue
        _, w, l, ng, strips, gate = item
        device = pcell("pmosHV" if kind == "p" else "nmosHV", w=w * 1e-6, l=l * 1e-6, ng=ng)
        top.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(pya.DVector(x, y))))
        finger = w / ng
        for index, net in enumerate(strips):
            terminals.append(("strip", x + 0.15 + index * (l + 0.38), y + finger, net))
        # the PCell has no gate contact: poly is run out below the active
        for index in range(ng):
            centre = x + 0.34 + l / 2 + index * (l + 0.38)
            width = max(l, 0.3)
            box("poly", centre - width / 2, y - 0.62, centre + width / 2, y - 0.1)
            square("cont", centre, y - 0.40, 0.16)
            square("metal1", centre, y - 0.40)
            terminals.append(("gate", centre, y - 0.40, gate))
        # pmos pSD edges then stand 0.44 um apart, over the 0.31 um of pSD.b
        width = ng * (l + 0.38) + 0.3
        extents.append((x, y, x + width, y + finger))
        x += width + (0.8 if kind == "p" else 0.6)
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


def track_levels(y, nets):
    return {net: y + pitch * (index + 1) for index, net in enumerate(nets)}


def top_of(extents):
    return max(extent[3] for extent in extents if extent)


def span(extents, first, last):
    chosen = [extent for extent in extents[first:last + 1] if extent]
    return (min(e[0] for e in chosen), min(e[1] for e in chosen),
            max(e[2] for e in chosen), max(e[3] for e in chosen))


def nwell(area, margin=0.7):
    box("nwell", area[0] - margin, area[1] - margin, area[2] + margin, area[3] + margin)


# load mirror in w 2 l 4 units, xm3 and xm4 in two and the copies in four;
# the second row is the first turned about the centre of the array
def mirror_half(drain, gate):
    return ("n", 2, 4, 1, ["GND", drain], gate)


m3, m4 = mirror_half("da", "da"), mirror_half("db", "db")
m5, m6 = mirror_half("n5", "da"), mirror_half("n6", "db")
load_dummy = ("n", 2, 4, 1, ["GND", "GND"], "GND")
ground_tap = ("ptap", "GND", 2)
mirror_top = [ground_tap, load_dummy, m5, m6, m3, m4, m6, m5, load_dummy, ground_tap]
mirror_bottom = [ground_tap, load_dummy, m5, m6, m4, m3, m6, m5, load_dummy, ground_tap]

cascodes = [
    ground_tap,
    ("n", 1, 6, 1, ["GND", "ncas"], "ncas"),
    ("n", 8, 1, 1, ["n5", "pm"], "ncas"),
    ("n", 8, 1, 1, ["n6", "X"], "ncas"),
    ("n", 1, 6, 1, ["GND", "XB"], "ncas"),
    ground_tap,
]

# input pair, ABBAABBA in its own well on tail
pair_a = ("p", 10, 2, 1, ["tail", "da"], "INN")
pair_b = ("p", 10, 2, 1, ["tail", "db"], "INP")
pair_dummy = ("p", 10, 2, 1, ["tail", "tail"], "tail")
tail_tap = ("ntap", "tail", 10)
pair = [tail_tap, pair_dummy, pair_a, pair_b, pair_b, pair_a, pair_a, pair_b, pair_b, pair_a, pair_dummy, tail_tap]

supply_tap = ("ntap", "VIN", 4)
bias = [
    supply_tap,
    ("p", 1, 0.45, 1, ["VIN", "IBIAS"], "EN_H"),
    ("p", 4, 4, 1, ["VIN", "IBIAS"], "IBIAS"),
    ("p", 2, 4, 1, ["VIN", "ncas"], "IBIAS"),
    ("p", 4, 4, 1, ["VIN", "tail"], "IBIAS"),
    ("p", 4, 4, 1, ["VIN", "tail"], "IBIAS"),
    supply_tap,
    ("p", 8, 4, 1, ["VIN", "pm"], "pm"),
    ("p", 8, 4, 1, ["VIN", "X"], "pm"),
    ("p", 5, 0.45, 1, ["VIN", "xa"], "xa"),
    ("p", 4, 0.45, 1, ["VIN", "GATE"], "EN_H"),
    supply_tap,
]

# follower with its six source units; the follower and the replica each sit in a well of their own
follower_source = ("p", 4, 4, 1, ["VIN", "GATE"], "IBIAS")
follower = [supply_tap] + [follower_source] * 6 + [
    supply_tap,
    ("gap", 2.8),
    ("p", 20, 0.45, 4, ["GATE", "GND", "GATE", "GND", "GATE"], "X"),
    ("ntap", "GATE", 5),
    ("gap", 2.8),
    ("p", 2, 0.45, 1, ["xa", "XB"], "XB"),
    ("ntap", "xa", 2),
]

# rows bottom to top, each with the channel under it: tracks for the row below, then for the gates above
stack = [
    ([], ["GND", "da", "db"], mirror_top),
    (["GND", "n5", "n6", "da", "db"], ["da", "db", "GND"], mirror_bottom),
    (["GND", "n5", "n6", "da", "db"], ["ncas"], cascodes),
    (["GND", "ncas", "n5", "n6", "pm", "X", "XB"], ["INN", "INP", "tail"], pair),
    (["tail", "da", "db"], ["EN_H", "IBIAS", "pm", "xa"], bias),
    (["VIN", "IBIAS", "ncas", "tail", "pm", "X", "xa", "GATE"], ["IBIAS", "X", "XB"], follower),
    (["VIN", "GATE", "GND", "xa", "XB"], [], None),
]

y, below, placed = 1.0, [], []
for lower, upper, items in stack:
    connect(track_levels(y, lower), below, "strip")
    if items is None:
        y += pitch * len(lower)
        break
    row_y = y + pitch * (len(lower) + len(upper)) + 1.2
    below, extents = place_row(row_y, items)
    connect(track_levels(y + pitch * len(lower), upper), below, "gate")
    placed.append(extents)
    y = top_of(extents)
channel_top = y

# wells
pair_extents, bias_extents, follower_extents = placed[3], placed[4], placed[5]
nwell(span(pair_extents, 0, len(pair_extents) - 1))
bias_area = span(bias_extents, 0, len(bias_extents) - 1)
sources_area = span(follower_extents, 0, 7)
nwell(bias_area)
nwell(sources_area)
box("nwell", sources_area[0] - 0.7, bias_area[3], sources_area[2] + 0.7, sources_area[1])
nwell(span(follower_extents, 9, 10))
nwell(span(follower_extents, 12, 13))

device_right = max(extent[2] for extents in placed for extent in extents if extent)
device_bottom = placed[0][0][1]
box("thick_oxide", -1.0, device_bottom - 1.0, device_right + 1.0, top_of(placed[-1]) + 1.0)

# gain resistor beside the rows, heads at the bottom
resistor_x, resistor_y = device_right + 3.5, 3.0
resistor = pcell("rppd", w=0.5e-6, l=71.955e-6, b=7)
top.insert(pya.DCellInstArray(resistor.cell_index(), pya.DTrans(pya.DVector(resistor_x, resistor_y))))
# the XB end is brought down 1 um so that its metal2 passes under the X end
head_x, head_xb = (resistor_x + 0.25, resistor_y - 0.28), (resistor_x + 5.01, resistor_y - 1.3)
via1(*head_x)
box("metal1", head_xb[0] - 0.23, resistor_y - 0.47, head_xb[0] + 0.23, resistor_y - 0.17)
box("metal1", head_xb[0] - half, head_xb[1], head_xb[0] + half, resistor_y - 0.3)
via1(*head_xb)

# risers: one metal3 line per net that spans channels
left_nets = ["GND", "VIN", "IBIAS", "GATE", "tail", "da", "db", "n5", "n6", "ncas", "pm", "xa"]
risers = {net: -1.5 - pitch * index for index, net in enumerate(left_nets)}
risers["X"], risers["XB"] = device_right + 1.5, device_right + 2.1
edge_pin = risers[left_nets[-1]] - pitch
track_ports = ["EN_H", "INN", "INP"]

reach = {"GND": [0.3], "X": [head_x[1]], "XB": [head_xb[1]]}
for (net, level), xs in tracks.items():
    xs = list(xs)
    if net in risers:
        xs.append(risers[net])
        via2(risers[net], level)
        reach.setdefault(net, []).append(level)
    if net in track_ports:
        xs.append(edge_pin)
        port("metal2_pin", net, edge_pin - half, level - half, edge_pin + 0.6, level + half)
    box("metal2", min(xs) - half, level - half, max(xs) + half, level + half)

for net, head in (("X", head_x), ("XB", head_xb)):
    via2(risers[net], head[1])
    box("metal2", risers[net] - half, head[1] - half, head[0] + half, head[1] + half)

for net, levels in reach.items():
    x = risers[net]
    box("metal3", x - half, min(levels) - half, x + half, max(levels) + half)
    if net in ("VIN", "GND", "IBIAS", "GATE"):
        port("metal3_pin", net, x - half, min(levels) - half, x + half, max(levels) + half)

# substrate ring on GND
ring_left, ring_right = edge_pin - 1.5, resistor_x + 5.46 + 1.5
ring_top = max(channel_top, resistor_y + 73.2) + 1.5
for x1, y1, x2, y2 in ((ring_left, 0, ring_right, 0.6), (ring_left, ring_top - 0.6, ring_right, ring_top),
                       (ring_left, 0, ring_left + 0.6, ring_top), (ring_right - 0.6, 0, ring_right, ring_top)):
    box("activ", x1, y1, x2, y2)
    box("metal1", x1 + 0.05, y1 + 0.05, x2 - 0.05, y2 - 0.05)
    box("psd", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
for x1, x2, yc in ((ring_left + 0.3, ring_right - 0.3, 0.3), (ring_left + 0.3, ring_right - 0.3, ring_top - 0.3)):
    count = int((x2 - x1) / 0.36)
    for index in range(count + 1):
        square("cont", x1 + index * (x2 - x1) / count, yc, 0.16)
for xc in (ring_left + 0.3, ring_right - 0.3):
    count = int((ring_top - 1.2) / 0.36)
    for index in range(count + 1):
        square("cont", xc, 0.8 + index * (ring_top - 1.6) / count, 0.16)
via1(risers["GND"], 0.3)
via2(risers["GND"], 0.3)
box("metal2", risers["GND"] - half, 0.3 - half, risers["GND"] + half, 0.3 + 0.4)

layout.write(sys.argv[1])
