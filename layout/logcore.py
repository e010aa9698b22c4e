"""Draws logcore from the SG13G2 PCells: $PYTHON_EXE layout/logcore.py build/gds/logcore.gds"""

import os
import sys

root = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [root, root + "/pycell4klayout-api/source/python"]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# device sizes as in circuits/logcore.sp: PCell, W um, L um, ng
SIZES = {
    "MC": ("nmos", 110, 2, 22),
    "MCC": ("nmos", 20, 1, 2),
    "MF": ("nmos", 10, 2, 4),
    "MFS": ("nmos", 0.3, 20, 1),
    "MFB": ("nmos", 3, 10, 1),
    "ME1R": ("nmos", 18, 6, 2),
    "ME1RC": ("nmos", 1.5, 10, 1),
    "ME1F": ("nmos", 0.6, 10, 1),
    "ME1FB": ("nmos", 3, 10, 1),
    "ME1O": ("nmos", 18, 6, 2),
    "ME1OC": ("nmos", 1.5, 10, 1),
    "ME2R": ("nmos", 60, 2, 6),
    "ME2RC": ("nmos", 15, 10, 3),
    "ME2F": ("nmos", 3.5, 10, 1),
    "ME2FB": ("nmos", 8, 10, 1),
    "ME2O": ("nmos", 60, 2, 6),
    "ME2OC": ("nmos", 15, 10, 3),
    "MX": ("nmos", 110, 2, 22),
    "MXC": ("nmos", 20, 1, 2),
    "PT": ("pmos", 1.6, 8, 1),
    "PA": ("pmos", 20, 4, 2),
    "PB": ("pmos", 20, 4, 2),
    "NA": ("nmos", 4, 8, 1),
    "NB": ("nmos", 4, 8, 1),
    "CF": ("cmim", 10, 10, 1),
    "MS": ("nmos", 10, 2, 1),
    "PS": ("pmos", 20, 2, 2),
    "PB2": ("pmos", 4, 8, 2),
    "CU": ("cmim", 57.7, 57.7, 1),
}

# MIM budget of rule MIM.gR, 174,800 um2 on a chip. This cell holds 32 units of
# 3,329 um2 and the followers' two 100 um2 capacitors, 106,737 um2. bias_gen and
# conveyor add two units each and tuning_dac one 100 um2 capacitor, so the whole
# IP holds 120,154 um2. The array is therefore edged by metal strips, not units.

DEVICE_GAP = 2.0
WELL_GAP = 3.5
TRACK_PITCH = 0.8
SPINE_PITCH = 0.8
WIRE = 0.3
TAP = 0.78
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Metal3": (30, 0), "NWell": (31, 0), "Metal4": (50, 0), "Metal4.text": (50, 25),
    "Metal5": (67, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("logcore")
pcells = {}


def um(value):
    return f"{value:g}u"


def box(name, x1, y1, x2, y2):
    shape = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(layout.layer(*LAYERS[name])).insert(shape)


def place(kind, x, y, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(kind, "SG13_dev", params).cell_index()
    top.insert(pya.DCellInstArray(pcells[key], pya.DTrans(x, y)))


def via(bottom, upper, x, y, **counts):
    params = {"b_layer": bottom, "t_layer": upper, "vn_columns": 1, "vn_rows": 1}
    params.update(counts)
    place("via_stack", x, y, **params)

    # the stack's inner landing pads are under the minimum metal area
    for name in METALS[METALS.index(bottom) + 1:METALS.index(upper)]:
        box(name, x - 0.3, y - 0.3, x + 0.3, y + 0.3)


# wiring: every terminal drops on Metal2 to its net's Metal3 track in the
# channel above or below its row, and every track ends on the net's Metal4 spine
drops = []
nets_seen = []


def drop(channel, net, x, y):
    if net not in nets_seen:
        nets_seen.append(net)
    drops.append((channel, net, x, y))


def transistor(kind, w, l, ng, x, y, d, g, s, up, down):
    """One PCell with its Activ corner at (x, y); returns its right edge and top."""
    place(kind, x, y, w=um(w), l=um(l), ng=str(ng))
    finger = w / ng
    pitch = l + 0.38
    columns = [x + k * pitch + 0.15 for k in range(ng + 1)]
    top_y = y + finger

    # gate bar over the poly ends, one contact a finger
    last_gate = x + (ng - 1) * pitch + 0.34 + l
    box("GatPoly", x + 0.34, top_y + 0.18, last_gate, top_y + 0.52)
    for k in range(ng):
        centre = x + k * pitch + 0.34 + l / 2
        box("Cont", centre - 0.08, top_y + 0.27, centre + 0.08, top_y + 0.43)
    box("Metal1", x - 0.6, top_y + 0.22, last_gate, top_y + 0.48)
    via("Metal1", "Metal2", x - 0.4, top_y + 0.35)
    drop(up, g, x - 0.4, top_y + 0.35)

    # drains joined on Metal2
    middle = y + finger / 2
    drains = columns[1::2]
    for column in drains:
        box("Metal1", column - 0.15, middle - 0.16, column + 0.15, middle + 0.16)
        via("Metal1", "Metal2", column, middle)
    box("Metal2", drains[0] - WIRE / 2, middle - WIRE / 2, drains[-1] + WIRE / 2, middle + WIRE / 2)
    drop(up, d, drains[-1], middle)

    # sources joined on Metal1 below
    sources = columns[0::2]
    for column in sources:
        box("Metal1", column - 0.08, y - 0.45, column + 0.08, y)
    box("Metal1", sources[0] - 0.15, y - 0.75, sources[-1] + 0.15, y - 0.45)
    via("Metal1", "Metal2", sources[0], y - 0.6)
    drop(down, s, sources[0], y - 0.6)
    return x + ng * pitch + 0.3, top_y


def piece(name, fingers):
    kind, w, l, ng = SIZES[name]
    return kind, w / ng * fingers, l, fingers


def fingers(name):
    return SIZES[name][3]


def ptap_ring(x1, y1, x2, y2):
    place("ptap1", x1, y1, w=um(round(x2 - x1, 3)), l=um(TAP))
    place("ptap1", x1, y2 - TAP, w=um(round(x2 - x1, 3)), l=um(TAP))
    height = um(round(y2 - y1 - 2 * TAP, 3))
    place("ptap1", x1, y1 + TAP, w=um(TAP), l=height)
    place("ptap1", x2 - TAP, y1 + TAP, w=um(TAP), l=height)

    # The strips' own Metal1 stops short of their ends, so one loop joins them.
    for x_low, y_low, x_high, y_high in ((x1, y1, x2, y1 + TAP), (x1, y2 - TAP, x2, y2),
                                         (x1, y1, x1 + TAP, y2), (x2 - TAP, y1, x2, y2)):
        box("Metal1", x_low + 0.09, y_low + 0.09, x_high - 0.09, y_high - 0.09)


def channel_nets(items, side):
    nets = []
    for item in items:
        if item[0] == "well":
            wanted = (item[1],) if side == "down" else ()
        else:
            wanted = (item[4],) if side == "down" else (item[3], item[2])
        nets += [net for net in wanted if net not in nets]
    return nets


channels = {}
row_bands = []
row_base = {}
groups = []
wells = []


def close_well(x1, x2, y0, y_top, net, down):
    # An ntap strip under the row keeps every P+ within 20 um of a tie (LU.a).
    strip = y0 - 2.6
    place("ntap1", x1, strip, w=um(round(x2 - x1, 3)), l="1u")
    via("Metal1", "Metal2", x1 + 0.5, strip + 0.5)
    drop(down, net, x1 + 0.5, strip + 0.5)
    wells.append((x1, strip, x2, y_top, net))


def draw_row(name, items, x0, y0):
    x = x0
    top_y = y0
    well = None
    for item in items:
        if item[0] == "well":
            if well:
                close_well(well[0], x - DEVICE_GAP, y0, top_y, well[1], name + ".down")
                x += WELL_GAP - DEVICE_GAP
            well = (x, item[1])
            x += 1.5
            continue
        device, count, d, g, s = item
        right, device_top = transistor(*piece(device, count), x, y0, d, g, s, name + ".up", name + ".down")
        top_y = max(top_y, device_top)
        x = right + DEVICE_GAP
    if well:
        close_well(well[0], x - DEVICE_GAP, y0, top_y, well[1], name + ".down")
    return x - DEVICE_GAP, top_y


def stack_group(rows, y0):
    """Rows upward from y0 in one ptap ring, a tap strip between rows; returns the ring's top."""
    margin = 1.5
    y = y0 + TAP + margin
    right = 0.0
    seams = []
    for number, (name, items) in enumerate(rows):
        if number:
            seams.append(y)
            y += TAP + 0.6
        nets = channel_nets(items, "down")
        channels[name + ".down"] = (y + 0.5, nets)
        y += len(nets) * TRACK_PITCH + 1.6
        if any(item[0] == "well" for item in items):
            y += 2.8
        row_right, row_top = draw_row(name, items, TAP + margin + 1.0, y)
        right = max(right, row_right)
        row_bands.append((y, row_top))
        row_base[name] = y
        nets = channel_nets(items, "up")
        y = row_top + 1.4
        channels[name + ".up"] = (y + 0.5, nets)
        y += len(nets) * TRACK_PITCH + 0.6
    ring_top = y + margin + TAP
    groups.append((right + margin + TAP + 1.0, y0, ring_top, row_base[rows[0][0]], seams))
    return ring_top


# log array: half units, A B C A over A C B A, then its cascodes and the compressor's shunt
D = "vss"
half = fingers("MX") // 2
A = ("MC", half, "dc", "vg", "vu")
B = ("MX", half, "dx1", "vg", "v1")
C = ("MX", half, "dx2", "vg", "v2")
log_group = [
    ("log1", [("MC", 1, D, D, D), A, B, C, A, ("MC", 1, D, D, D)]),
    ("log2", [("MC", 1, D, D, D), A, C, B, A, ("MC", 1, D, D, D)]),
    ("casc", [("MCC", 1, D, D, D), ("MCC", fingers("MCC"), "in", "vbc", "dc"),
              ("MXC", fingers("MXC"), "ey", "vbc", "dx1"), ("MXC", fingers("MXC"), "ey", "vbc", "dx2"),
              ("MCC", fingers("MCC"), "in", "vbc", "dc"), ("MCC", 1, D, D, D),
              ("MF", fingers("MF"), "vu", "mfg", "vss"), ("MFS", 1, "vdd", "in", "mfg"),
              ("MFB", 1, "mfg", "vbn", "vss")]),
]

# E-cell 1: A B B A, one finger a piece
A = ("ME1R", 1, "d1r", "g1", "v1")
B = ("ME1O", 1, "d1o", "g1", "v2")
ecell1_group = [
    ("e1", [("ME1R", 1, D, D, D), A, B, B, A, ("ME1R", 1, D, D, D)]),
    ("e1c", [("ME1RC", 1, D, D, D), ("ME1RC", 1, "g1d", "g1d", "d1r"), ("ME1OC", 1, "v1c", "g1d", "d1o"),
             ("ME1RC", 1, D, D, D), ("ME1F", 1, "vdd", "g1d", "g1"), ("ME1FB", 1, "g1", "vbn", "vss")]),
]

# E-cell 2: common centroid over its twelve fingers
ecell2_order = "ABBAABBAABBA"
finger_of = {"A": ("ME2R", 1, "d2r", "g2", "v2"), "B": ("ME2O", 1, "d2o", "g2", "vu")}
ecell2_group = [
    ("e2", [("ME2R", 1, D, D, D)] + [finger_of[c] for c in ecell2_order] + [("ME2R", 1, D, D, D)]),
    ("e2c", [("ME2RC", 1, D, D, D), ("ME2RC", fingers("ME2RC"), "g2d", "g2d", "d2r"),
             ("ME2OC", fingers("ME2OC"), "v2c", "g2d", "d2o"), ("ME2RC", 1, D, D, D),
             ("ME2F", 1, "vdd", "g2d", "g2"), ("ME2FB", 1, "g2", "vbn", "vss")]),
]

# follower NMOS: both mirrors side by side, then the sinks
follower_n_group = [
    ("fn", [("NA", 1, D, D, D), ("NA", 1, "xf1_na", "xf1_na", "vss"), ("NB", 1, "xf1_ob", "xf1_na", "vss"),
            ("NB", 1, "xf2_ob", "xf2_na", "vss"), ("NA", 1, "xf2_na", "xf2_na", "vss"), ("NA", 1, D, D, D),
            ("MS", 1, "v1", "xf1_ob", "vss"), ("MS", 1, "v2", "xf2_ob", "vss"), ("MS", 1, D, D, D)]),
]


# follower PMOS: one well per bulk net
def input_pair(index):
    tail = f"xf{index}_tail"
    a = ("PA", 1, f"xf{index}_na", f"xf{index}_fb", tail)
    b = ("PB", 1, f"xf{index}_ob", f"v{index}c", tail)
    dummy = ("PA", 1, tail, tail, tail)
    return [("well", tail), dummy, a, b, b, a, dummy]


shift1 = ("PS", 1, "vss", "v1", "xf1_fb")
shift2 = ("PS", 1, "vss", "v2", "xf2_fb")
bias1 = ("PB2", 1, "xf1_fb", "vbp", "vdd")
bias2 = ("PB2", 1, "xf2_fb", "vbp", "vdd")
follower_p_group = [
    ("fpair", input_pair(1) + input_pair(2)),
    ("fshift", [("well", "xf1_fb"), ("PS", 1, "xf1_fb", "xf1_fb", "xf1_fb"), shift1,
                ("well", "xf2_fb"), shift2, shift2,
                ("well", "xf1_fb"), shift1, ("PS", 1, "xf1_fb", "xf1_fb", "xf1_fb")]),
    ("fbias", [("well", "vdd"), ("PB2", 1, "vdd", "vdd", "vdd"), bias1, bias2, bias2, bias1,
               ("PT", 1, "xf1_tail", "vbp", "vdd"), ("PT", 1, "xf2_tail", "vbp", "vdd"),
               ("PB2", 1, "vdd", "vdd", "vdd")]),
]

y = 0.0
for group in (log_group, ecell1_group, ecell2_group, follower_n_group, follower_p_group):
    y = stack_group(group, y) + 2.0
device_right = max(group[0] for group in groups)

# guard rings
for right, bottom, ring_top, _, seams in groups:
    ptap_ring(0.0, bottom, right, ring_top)
    for seam in seams:
        place("ptap1", TAP, seam, w=um(round(right - 2 * TAP, 3)), l=um(TAP))
        box("Metal1", 0.09, seam + 0.09, right - 0.09, seam + TAP - 0.09)

for x1, y1, x2, y2, net in wells:
    box("NWell", x1 - 0.6, y1 - 0.6, x2 + 0.6, y2 + 0.6)

# spines, ports first in the subcircuit's order
PORTS = "vdd vss in ey vg vbc vbn vbp v1c g1d v2c g2d v1 v2".split()
spine_nets = PORTS + [net for net in nets_seen if net not in PORTS]
spine_x = {net: device_right + 3.0 + index * SPINE_PITCH for index, net in enumerate(spine_nets)}
spine_right = max(spine_x.values())
spine_span = {net: [] for net in spine_nets}

# drops and tracks
track_y = {}
for name, (base, nets) in channels.items():
    for index, net in enumerate(nets):
        track_y[(name, net)] = base + index * TRACK_PITCH
track_left = {}
for channel, net, x, start in drops:
    level = track_y[(channel, net)]
    box("Metal2", x - WIRE / 2, min(start, level) - 0.1, x + WIRE / 2, max(start, level) + 0.1)
    via("Metal2", "Metal3", x, level)
    track_left[(channel, net)] = min(track_left.get((channel, net), x), x)
for (channel, net), left in track_left.items():
    level = track_y[(channel, net)]
    box("Metal3", left - 0.2, level - WIRE / 2, spine_x[net] + 0.2, level + WIRE / 2)
    via("Metal3", "Metal4", spine_x[net], level)
    spine_span[net].append(level)

# Stubs from the spines run at the height of a device row, where no track is.
stub_heights = []
for row_bottom, row_top in row_bands:
    level = row_bottom + 0.8
    while level < row_top - 0.6:
        stub_heights.append(level)
        level += 1.6


def stub(net, x_end, near):
    level = min(stub_heights, key=lambda height: abs(height - near))
    stub_heights.remove(level)
    box("Metal3", min(spine_x[net], x_end) - 0.2, level - WIRE / 2, max(spine_x[net], x_end) + 0.2, level + WIRE / 2)
    via("Metal3", "Metal4", spine_x[net], level)
    spine_span[net].append(level)
    return level


for right, _, _, first_row, _ in groups:
    level = stub("vss", right - TAP / 2, first_row + 1.0)
    via("Metal1", "Metal3", right - TAP / 2, level)

# followers' capacitors, reached beside their plates
_, side, _, _ = SIZES["CF"]
x_follower = spine_right + 6.0
for index, near in ((1, row_base["fn"] + 2.0), (2, row_base["fpair"] + 2.0)):
    level = stub(f"xf{index}_ob", x_follower + side + 4.0, near)
    place("cmim", x_follower, level - 3.0, w=um(side), l=um(side))
    box("TopMetal1", x_follower + side / 2, level - 1.0, x_follower + side + 4.0, level + 1.0)
    via("Metal3", "TopMetal1", x_follower + side + 3.0, level)
    low = stub("vss", x_follower - 3.0, level - 1.6)
    box("Metal5", x_follower - 4.0, low - 1.0, x_follower + 1.0, low + 1.0)
    via("Metal3", "Metal5", x_follower - 3.0, low)

# capacitor array, point-symmetric, row 0 at the bottom: A is C1, B is C2, C the compressor's
PATTERN = ["CABAABAC", "ABAAAABA", "ABAAAABA", "CABAABAC"]
TOP_NET = {"A": "v1c", "B": "v2c", "C": "in"}
BOTTOM_NET = {"A": "vg", "B": "vg", "C": "vss"}
LINE_OFFSET = {"in": 14.0, "v1c": 29.0, "v2c": 44.0}
_, unit, _, _ = SIZES["CU"]
PITCH = unit + 4.3
x_array = spine_right + 52.0
y_array = 10.0
array_right = x_array + 7 * PITCH + unit
x_plate_spine = {"v2c": x_array - 10.0, "v1c": x_array - 17.0, "in": x_array - 24.0}

for r, pattern in enumerate(PATTERN):
    for c, code in enumerate(pattern):
        x = x_array + c * PITCH
        y = y_array + r * PITCH
        place("cmim", x, y, w=um(unit), l=um(unit))
        via("TopMetal1", "TopMetal2", x + unit / 2, y + LINE_OFFSET[TOP_NET[code]], vt2_columns=1, vt2_rows=1)

        # bottom plates on vg joined to their neighbours
        if BOTTOM_NET[code] != "vg":
            continue
        if c < 7 and BOTTOM_NET[pattern[c + 1]] == "vg":
            box("Metal5", x + unit + 0.6, y + 26.0, x + PITCH - 0.6, y + 32.0)
        if r < 3 and BOTTOM_NET[PATTERN[r + 1][c]] == "vg":
            box("Metal5", x + 26.0, y + unit + 0.6, x + 32.0, y + PITCH - 0.6)

# top plates: a TopMetal2 line over each row for each net, to TopMetal1 spines
plate_span = {net: [] for net in x_plate_spine}
for r, pattern in enumerate(PATTERN):
    for net in x_plate_spine:
        columns = [c for c, code in enumerate(pattern) if TOP_NET[code] == net]
        if not columns:
            continue
        level = y_array + r * PITCH + LINE_OFFSET[net]
        box("TopMetal2", x_plate_spine[net] - 1.5, level - 1.0, x_array + max(columns) * PITCH + unit / 2 + 1.5, level + 1.0)
        via("TopMetal1", "TopMetal2", x_plate_spine[net], level, vt2_columns=1, vt2_rows=1)
        plate_span[net].append(level)
for net, x in x_plate_spine.items():
    level = stub(net, x, y_array + 2 * PITCH)
    via("Metal3", "TopMetal1", x, level)
    plate_span[net].append(level)
    box("TopMetal1", x - 2.0, min(plate_span[net]) - 2.0, x + 2.0, max(plate_span[net]) + 2.0)

# bottom plates: vg spine beside rows 1 and 2
x_vg = x_array - 4.0
for r in (1, 2):
    box("Metal5", x_vg, y_array + r * PITCH + 26.0, x_array, y_array + r * PITCH + 32.0)
level = stub("vg", x_vg, y_array + 2 * PITCH)
via("Metal3", "Metal5", x_vg, level)
vg_low = min(level, y_array + PITCH + 26.0) - 1.0
vg_high = max(level, y_array + 2 * PITCH + 32.0) + 1.0
box("Metal5", x_vg - 1.5, vg_low, x_vg + 1.5, vg_high)

# compressor capacitor's bottom plates to vss lines below and above the array
below = y_array - 4.5
above = y_array + 3 * PITCH + unit + 4.5
x_vss = x_array - 30.0
box("Metal5", x_vss - 1.5, below - 1.5, array_right + 6.0, below + 1.5)
box("Metal5", x_vg - 1.5, above - 1.5, array_right + 6.0, above + 1.5)
box("Metal5", array_right + 3.0, below - 1.5, array_right + 6.0, above + 1.5)
for r, pattern in enumerate(PATTERN):
    for c, code in enumerate(pattern):
        if BOTTOM_NET[code] == "vss":
            x = x_array + c * PITCH
            y = y_array + r * PITCH
            box("Metal5", x + 26.0, below if r == 0 else y + unit, x + 32.0, y if r == 0 else above)
level = stub("vss", x_vss, below)
via("Metal3", "Metal5", x_vss, level)
box("Metal5", x_vss - 1.5, below, x_vss + 1.5, level + 1.0)

# metal-only edge on vss around the array, in place of dummy units
box("Metal5", x_vg - 1.5, below, x_vg + 1.5, y_array + unit)
box("Metal5", x_vg - 1.5, y_array + 3 * PITCH, x_vg + 1.5, above)
for level in (below, above):
    box("TopMetal1", x_vg - 1.5, level - 1.5, array_right + 6.0, level + 1.5)
    for x in (x_vg, array_right + 4.5):
        via("Metal5", "TopMetal1", x, level)
box("TopMetal1", x_vg - 1.5, below, x_vg + 1.5, above)
box("TopMetal1", array_right + 3.0, below - 1.5, array_right + 6.0, above + 1.5)

# spines and their labels
for net in spine_nets:
    span = spine_span[net]
    x = spine_x[net]
    box("Metal4", x - WIRE / 2, min(span) - 0.3, x + WIRE / 2, max(span) + 0.3)
    top.shapes(layout.layer(*LAYERS["Metal4.text"])).insert(pya.DText(net, pya.DTrans(x, max(span))))

layout.write(sys.argv[1])
