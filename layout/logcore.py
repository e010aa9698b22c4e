"""Layout of the log-domain core (logcore) from the SG13G2 PCells.

Each matched group is one row of PCell instances inside a ptap ring. Every
terminal drops a Metal2 wire to its net's Metal3 track in the channel above or
below its row, every track ends on its net's Metal4 spine right of the devices,
and the capacitor array right of the spines is wired on Metal5, TopMetal1 and
TopMetal2.

MIM budget (rule MIM.gR, 174,800 um2 on a chip): this cell draws 32 units of
57.7 um square and two 10 um followers' capacitors, 106,737 um2. With two units
in bias_gen, two in conveyor and the 10 um capacitor of tuning_dac the whole IP
holds 120,154 um2.

Usage: $PYTHON_EXE layout/logcore.py build/gds/logcore.gds
"""

import os
import sys

root = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [root, root + "/pycell4klayout-api/source/python"]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# device sizes, as in circuits/logcore.sp: model, W um, L um, ng
SIZES = {
    "MC": ("nmos", 110, 2, 22),
    "MCC": ("nmos", 20, 1, 2),
    "MF": ("nmos", 40, 2, 4),
    "MFS": ("nmos", 0.3, 10, 1),
    "MFB": ("nmos", 3, 10, 1),
    "ME1R": ("nmos", 18, 6, 2),
    "ME1RC": ("nmos", 3, 10, 1),
    "ME1F": ("nmos", 0.6, 10, 1),
    "ME1FB": ("nmos", 1.5, 10, 1),
    "ME1O": ("nmos", 18, 6, 2),
    "ME1OC": ("nmos", 3, 10, 1),
    "ME2R": ("nmos", 60, 2, 6),
    "ME2RC": ("nmos", 30, 10, 3),
    "ME2F": ("nmos", 3.5, 10, 1),
    "ME2FB": ("nmos", 4, 10, 1),
    "ME2O": ("nmos", 60, 2, 6),
    "ME2OC": ("nmos", 30, 10, 3),
    "MX": ("nmos", 110, 2, 22),
    "MXC": ("nmos", 20, 1, 2),
    "PT": ("pmos", 1.6, 8, 1),
    "PA": ("pmos", 20, 4, 2),
    "PB": ("pmos", 20, 4, 2),
    "NA": ("nmos", 4, 8, 1),
    "NB": ("nmos", 4, 8, 1),
    "MS": ("nmos", 10, 2, 1),
    "PS": ("pmos", 20, 2, 2),
    "PB2": ("pmos", 4, 8, 2),
}
CAP_UNIT = 57.7
CAP_FOLLOWER = 10

DEVICE_GAP = 2.0
WELL_GAP = 3.5
TRACK_PITCH = 0.8
WIRE = 0.3
SPINE_PITCH = 0.8

ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell("logcore")


def layer(name):
    numbers = {
        "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
        "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
        "Metal5": (67, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0),
        "Metal4.text": (50, 25),
    }
    return ly.layer(*numbers[name])


def box(name, x1, y1, x2, y2):
    top.shapes(layer(name)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


pcells = {}


def pcell(kind, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = ly.create_cell(kind, "SG13_dev", params).cell_index()
    return pcells[key]


def place(index, x, y):
    top.insert(pya.DCellInstArray(index, pya.DTrans(x, y)))


METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


def via(bottom, upper, x, y, **counts):
    params = {"b_layer": bottom, "t_layer": upper, "vn_columns": 1, "vn_rows": 1}
    params.update(counts)
    place(pcell("via_stack", **params), x, y)

    # the stack's inner landing pads are under the minimum metal area
    for name in METALS[METALS.index(bottom) + 1:METALS.index(upper)]:
        box(name, x - 0.3, y - 0.3, x + 0.3, y + 0.3)


def um(value):
    return f"{value:g}u"


# wiring records: drops to channel tracks, stubs from spines
drops = []      # (channel, net, x, y_from)
nets_seen = []


def note_net(net):
    if net not in nets_seen:
        nets_seen.append(net)


def drop(channel, net, x, y):
    note_net(net)
    drops.append((channel, net, x, y))


def transistor(kind, w, l, ng, x, y, d, g, s, up, down):
    """One PCell at Activ corner (x, y); gate and drain go to channel up, source to down."""
    place(pcell(kind, w=um(w), l=um(l), ng=str(ng)), x, y)
    finger = w / ng
    pitch = l + 0.38
    columns = [x + k * pitch + 0.15 for k in range(ng + 1)]
    top_y = y + finger

    # gate bar and contacts
    first_gate = x + 0.34
    last_gate = x + (ng - 1) * pitch + 0.34 + l
    box("GatPoly", first_gate, top_y + 0.18, last_gate, top_y + 0.52)
    for k in range(ng):
        centre = x + k * pitch + 0.34 + l / 2
        box("Cont", centre - 0.08, top_y + 0.27, centre + 0.08, top_y + 0.43)
    box("Metal1", x - 0.6, top_y + 0.22, last_gate, top_y + 0.48)
    via("Metal1", "Metal2", x - 0.4, top_y + 0.35)
    drop(up, g, x - 0.4, top_y + 0.35)

    # drains on Metal2 across the fingers
    drains = columns[1::2]
    for column in drains:
        box("Metal1", column - 0.15, y + finger / 2 - 0.16, column + 0.15, y + finger / 2 + 0.16)
        via("Metal1", "Metal2", column, y + finger / 2)
    box("Metal2", drains[0] - WIRE / 2, y + finger / 2 - WIRE / 2, drains[-1] + WIRE / 2, y + finger / 2 + WIRE / 2)
    drop(up, d, drains[-1], y + finger / 2)

    # sources on a Metal1 bar below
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


def ptap_ring(x1, y1, x2, y2):
    """ptap strips on four sides; returns the Metal1 box for the vss stub."""
    side = 0.78
    place(pcell("ptap1", w=um(round(x2 - x1, 3)), l=um(side)), x1, y1)
    place(pcell("ptap1", w=um(round(x2 - x1, 3)), l=um(side)), x1, y2 - side)
    height = round(y2 - y1 - 2 * side, 3)
    place(pcell("ptap1", w=um(side), l=um(height)), x1, y1 + side)
    place(pcell("ptap1", w=um(side), l=um(height)), x2 - side, y1 + side)

    # one Metal1 loop, since the strips' own Metal1 stops short of their ends
    for bar in ((x1, y1, x2, y1 + side), (x1, y2 - side, x2, y2),
                (x1, y1, x1 + side, y2), (x2 - side, y1, x2, y2)):
        box("Metal1", bar[0] + 0.09, bar[1] + 0.09, bar[2] - 0.09, bar[3] - 0.09)


class Row:
    """Devices side by side on one gate line, with a channel below and above."""

    def __init__(self, name, items):
        self.name = name
        self.items = items

    def tracks(self, which):
        nets = []
        for item in self.items:
            if item[0] == "well":
                if which == "down":
                    nets.append(item[1])
                continue
            _, _, d, g, s = item
            for net in ((s,) if which == "down" else (g, d)):
                if net not in nets:
                    nets.append(net)
        return nets

    def height(self):
        return max(piece(item[0], item[1])[1] / item[1] if item[0] != "well" else 0
                   for item in self.items) + 1.0


channels = {}   # name: (y of first track, nets)
spine_x = {}
groups = []     # ring boxes for vss stubs
row_bands = []  # (bottom, top) of each device row
row_base = {}
wells = []      # (x1, y1, x2, y2)


def close_well(x1, x2, y0, y_top, net, down):
    """ntap strip under the well's devices, so no P+ is far from a tie."""
    strip = y0 - 2.6
    place(pcell("ntap1", w=um(round(x2 - x1, 3)), l="1u"), x1, strip)
    via("Metal1", "Metal2", x1 + 0.5, strip + 0.5)
    drop(down, net, x1 + 0.5, strip + 0.5)
    wells.append((x1, strip, x2, y_top, net))


def draw_row(row, x0, y0):
    down = row.name + ".down"
    up = row.name + ".up"
    x = x0
    well_start = None
    well_net = None
    top_y = y0
    for item in row.items:
        if item[0] == "well":
            if well_start is not None:
                close_well(well_start, x - DEVICE_GAP, y0, top_y, well_net, down)
                x += WELL_GAP - DEVICE_GAP
            well_net = item[1]
            well_start = x
            x += 1.5
            continue
        name, fingers, d, g, s = item
        kind, w, l, ng = piece(name, fingers)
        right, device_top = transistor(kind, w, l, ng, x, y0, d, g, s, up, down)
        top_y = max(top_y, device_top)
        x = right + DEVICE_GAP
    if well_start is not None:
        close_well(well_start, x - DEVICE_GAP, y0, top_y, well_net, down)
    return x - DEVICE_GAP, top_y


def stack_group(rows, x0, y0):
    """Rows upward from y0 inside one ptap ring; returns the ring's top."""
    ring_margin = 1.5
    y = y0 + 0.78 + ring_margin
    right = x0
    seams = []
    for number, row in enumerate(rows):
        if number:
            seams.append(y)
            y += 0.78 + 0.6
        down_nets = row.tracks("down")
        channels[row.name + ".down"] = (y + 0.5, down_nets)
        y += len(down_nets) * TRACK_PITCH + 1.6
        if any(item[0] == "well" for item in row.items):
            y += 2.8
        row_right, row_top = draw_row(row, x0 + 0.78 + ring_margin + 1.0, y)
        right = max(right, row_right)
        row_bands.append((y, row_top))
        row_base[row.name] = y
        up_nets = row.tracks("up")
        y = row_top + 1.4
        channels[row.name + ".up"] = (y + 0.5, up_nets)
        y += len(up_nets) * TRACK_PITCH + 0.6
    ring_top = y + ring_margin + 0.78
    groups.append((x0, y0, right + ring_margin + 0.78 + 1.0, ring_top, row_base[rows[0].name], seams))
    return ring_top


# floorplan of the transistors, bottom to top
D = "vss"
log_rows = [
    Row("log1", [("MC", 1, D, D, D), ("MC", 11, "dc", "vg", "vu"), ("MX", 11, "dx1", "vg", "v1"),
                 ("MX", 11, "dx2", "vg", "v2"), ("MC", 11, "dc", "vg", "vu"), ("MC", 1, D, D, D)]),
    Row("log2", [("MC", 1, D, D, D), ("MC", 11, "dc", "vg", "vu"), ("MX", 11, "dx2", "vg", "v2"),
                 ("MX", 11, "dx1", "vg", "v1"), ("MC", 11, "dc", "vg", "vu"), ("MC", 1, D, D, D)]),
    Row("casc", [("MCC", 1, D, D, D), ("MCC", 2, "in", "vbc", "dc"), ("MXC", 2, "ey", "vbc", "dx1"),
                 ("MXC", 2, "ey", "vbc", "dx2"), ("MCC", 2, "in", "vbc", "dc"), ("MCC", 1, D, D, D)]),
    Row("comp", [("MF", 4, "vu", "mfg", "vss"), ("MFS", 1, "vdd", "in", "mfg"), ("MFB", 1, "mfg", "vbn", "vss")]),
]
ecell1_rows = [
    Row("e1", [("ME1R", 1, D, D, D), ("ME1R", 1, "d1r", "g1", "v1"), ("ME1O", 1, "d1o", "g1", "v2"),
               ("ME1O", 1, "d1o", "g1", "v2"), ("ME1R", 1, "d1r", "g1", "v1"), ("ME1R", 1, D, D, D)]),
    Row("e1c", [("ME1RC", 1, "g1d", "g1d", "d1r"), ("ME1OC", 1, "v1c", "g1d", "d1o"),
                ("ME1F", 1, "vdd", "g1d", "g1"), ("ME1FB", 1, "g1", "vbn", "vss")]),
]
ecell2_fingers = [("ME2R", "d2r", "v2"), ("ME2O", "d2o", "vu")]
ecell2_order = "ABBAABBAABBA"
ecell2_rows = [
    Row("e2", [("ME2R", 1, D, D, D)]
        + [(ecell2_fingers[c == "B"][0], 1, ecell2_fingers[c == "B"][1], "g2", ecell2_fingers[c == "B"][2])
           for c in ecell2_order]
        + [("ME2R", 1, D, D, D)]),
    Row("e2c", [("ME2RC", 3, "g2d", "g2d", "d2r"), ("ME2OC", 3, "v2c", "g2d", "d2o"),
                ("ME2F", 1, "vdd", "g2d", "g2"), ("ME2FB", 1, "g2", "vbn", "vss")]),
]
follower_n_rows = [
    Row("fn", [("NA", 1, D, D, D), ("NA", 1, "xf1_na", "xf1_na", "vss"), ("NB", 1, "xf1_ob", "xf1_na", "vss"),
               ("NB", 1, "xf2_ob", "xf2_na", "vss"), ("NA", 1, "xf2_na", "xf2_na", "vss"), ("NA", 1, D, D, D),
               ("MS", 1, "v1", "xf1_ob", "vss"), ("MS", 1, "v2", "xf2_ob", "vss")]),
]


def pair(index):
    tail = f"xf{index}_tail"
    a = ("PA", 1, f"xf{index}_na", f"xf{index}_fb", tail)
    b = ("PB", 1, f"xf{index}_ob", f"v{index}c", tail)
    dummy = ("PA", 1, tail, tail, tail)
    return [("well", tail), dummy, a, b, b, a, dummy]


def shifter(index, fingers=1):
    fb = f"xf{index}_fb"
    return ("PS", fingers, "vss", f"v{index}", fb)


follower_p_rows = [
    Row("fpair", pair(1) + pair(2)),
    Row("fshift", [("well", "xf1_fb"), ("PS", 1, "xf1_fb", "xf1_fb", "xf1_fb"), shifter(1),
                   ("well", "xf2_fb"), shifter(2), shifter(2),
                   ("well", "xf1_fb"), shifter(1), ("PS", 1, "xf1_fb", "xf1_fb", "xf1_fb")]),
    Row("fbias", [("well", "vdd"), ("PB2", 1, "vdd", "vdd", "vdd"),
                  ("PB2", 1, "xf1_fb", "vbp", "vdd"), ("PB2", 1, "xf2_fb", "vbp", "vdd"),
                  ("PB2", 1, "xf2_fb", "vbp", "vdd"), ("PB2", 1, "xf1_fb", "vbp", "vdd"),
                  ("PT", 1, "xf1_tail", "vbp", "vdd"), ("PT", 1, "xf2_tail", "vbp", "vdd"),
                  ("PB2", 1, "vdd", "vdd", "vdd")]),
]

y = 0.0
for rows in (log_rows, ecell1_rows, ecell2_rows, follower_n_rows, follower_p_rows):
    y = stack_group(rows, 0.0, y) + 2.0
device_top = y
device_right = max(group[2] for group in groups)
follower_band = {1: row_base["fn"] + 2.0, 2: row_base["fpair"] + 2.0}

for x1, y1, x2, y2, _, seams in groups:
    ptap_ring(x1, y1, x2, y2)
    for seam in seams:
        place(pcell("ptap1", w=um(round(x2 - x1 - 1.56, 3)), l="0.78u"), x1 + 0.78, seam)
        box("Metal1", x1 + 0.09, seam + 0.09, x2 - 0.09, seam + 0.69)

# n-wells: one bulk net each, never shared
for x1, y1, x2, y2, net in wells:
    box("NWell", x1 - 0.6, y1 - 0.6, x2 + 0.6, y2 + 0.6)

# Metal4 spines, ports first in the subcircuit's order
PORTS = "vdd vss in ey vg vbc vbn vbp v1c g1d v2c g2d v1 v2".split()
spine_nets = PORTS + [net for net in nets_seen if net not in PORTS]
for index, net in enumerate(spine_nets):
    spine_x[net] = device_right + 3.0 + index * SPINE_PITCH
spine_right = max(spine_x.values())
spine_span = {net: [] for net in spine_nets}

# drops and tracks
track_y = {}
for name, (base, nets) in channels.items():
    for index, net in enumerate(nets):
        track_y[(name, net)] = base + index * TRACK_PITCH
track_left = {}
for channel, net, x, y_from in drops:
    level = track_y[(channel, net)]
    box("Metal2", x - WIRE / 2, min(y_from, level) - 0.1, x + WIRE / 2, max(y_from, level) + 0.1)
    via("Metal2", "Metal3", x, level)
    track_left[(channel, net)] = min(track_left.get((channel, net), x), x)
for (channel, net), left in track_left.items():
    level = track_y[(channel, net)]
    box("Metal3", left - 0.2, level - WIRE / 2, spine_x[net] + 0.2, level + WIRE / 2)
    via("Metal3", "Metal4", spine_x[net], level)
    spine_span[net].append(level)

# stub heights: inside device rows, where no track runs
stub_heights = []
for row_bottom, row_top in row_bands:
    level = row_bottom + 0.8
    while level < row_top - 0.6:
        stub_heights.append(level)
        level += 1.6


def stub(net, x_end, near=None):
    """Metal3 from the net's spine to x_end at a free height, nearest to near."""
    if near is None:
        level = stub_heights.pop(0)
    else:
        level = min(stub_heights, key=lambda h: abs(h - near))
        stub_heights.remove(level)
    box("Metal3", min(spine_x[net], x_end) - 0.2, level - WIRE / 2, max(spine_x[net], x_end) + 0.2, level + WIRE / 2)
    via("Metal3", "Metal4", spine_x[net], level)
    spine_span[net].append(level)
    return level


# guard rings to vss
for x1, y1, x2, y2, first_row, _ in groups:
    level = stub("vss", x2 - 0.39, near=first_row + 1.0)
    via("Metal1", "Metal3", x2 - 0.39, level)

# followers' capacitors, top plate on ob and bottom plate on vss
follower_x = spine_right + 6.0
for index in (1, 2):
    level = stub(f"xf{index}_ob", follower_x + CAP_FOLLOWER + 4.0, near=follower_band[index])
    place(pcell("cmim", w=um(CAP_FOLLOWER), l=um(CAP_FOLLOWER)), follower_x, level - 3.0)
    box("TopMetal1", follower_x + CAP_FOLLOWER / 2, level - 1.0, follower_x + CAP_FOLLOWER + 4.0, level + 1.0)
    via("Metal3", "TopMetal1", follower_x + CAP_FOLLOWER + 3.0, level)
    low = stub("vss", follower_x - 3.0, near=level - 1.6)
    box("Metal5", follower_x - 4.0, low - 1.0, follower_x + 1.0, low + 1.0)
    via("Metal3", "Metal5", follower_x - 3.0, low)

# capacitor array, row 0 at the bottom: A is C1, B is C2, C the compressor capacitor
PATTERN = ["CABAABAC", "ABAAAABA", "ABAAAABA", "CABAABAC"]
TOP_NET = {"A": "v1c", "B": "v2c", "C": "in"}
BOTTOM_NET = {"A": "vg", "B": "vg", "C": "vss"}
LINE_OFFSET = {"in": 14.0, "v1c": 29.0, "v2c": 44.0}
PITCH = 62.0
plate = CAP_UNIT + 1.2
x_arr = spine_right + 60.0
y_arr = 10.0
x_top_spine = {"v2c": x_arr - 10.0, "v1c": x_arr - 17.0, "in": x_arr - 24.0}
array_right = x_arr + 7 * PITCH + CAP_UNIT

for r, pattern in enumerate(PATTERN):
    for c, unit in enumerate(pattern):
        x = x_arr + c * PITCH
        y = y_arr + r * PITCH
        place(pcell("cmim", w=um(CAP_UNIT), l=um(CAP_UNIT)), x, y)
        net = TOP_NET[unit]
        via("TopMetal1", "TopMetal2", x + CAP_UNIT / 2, y + LINE_OFFSET[net], vt2_columns=2, vt2_rows=2)
        if BOTTOM_NET[unit] == "vg":
            if c < 7 and BOTTOM_NET[pattern[c + 1]] == "vg":
                box("Metal5", x + CAP_UNIT + 0.6, y + 26.0, x + PITCH - 0.6, y + 32.0)
            if r < 3 and BOTTOM_NET[PATTERN[r + 1][c]] == "vg":
                box("Metal5", x + 26.0, y + CAP_UNIT + 0.6, x + 32.0, y + PITCH - 0.6)

# top plates: TopMetal2 lines over each row, TopMetal1 spines left of the array
top_span = {net: [] for net in x_top_spine}
for r, pattern in enumerate(PATTERN):
    y = y_arr + r * PITCH
    for net in sorted({TOP_NET[unit] for unit in pattern}):
        level = y + LINE_OFFSET[net]
        box("TopMetal2", x_top_spine[net] - 2.0, level - 2.0, array_right, level + 2.0)
        via("TopMetal1", "TopMetal2", x_top_spine[net], level, vt2_columns=2, vt2_rows=2)
        top_span[net].append(level)
for net, x in x_top_spine.items():
    level = stub(net, x, near=y_arr + 2 * PITCH)
    via("Metal3", "TopMetal1", x, level)
    top_span[net].append(level)
    box("TopMetal1", x - 2.0, min(top_span[net]) - 2.0, x + 2.0, max(top_span[net]) + 2.0)

# bottom plates: vg spine on Metal5 beside rows 1 and 2, vss lines above and below
x_vg = x_arr - 4.0
for r in (1, 2):
    y = y_arr + r * PITCH
    box("Metal5", x_vg, y + 26.0, x_arr, y + 32.0)
level = stub("vg", x_vg, near=y_arr + 2 * PITCH)
via("Metal3", "Metal5", x_vg, level)
box("Metal5", x_vg - 1.5, min(level, y_arr + PITCH + 26.0) - 1.0, x_vg + 1.5, max(level, y_arr + 2 * PITCH + 32.0) + 1.0)

below = y_arr - 4.5
above = y_arr + 3 * PITCH + CAP_UNIT + 4.5
x_vss = x_arr - 30.0
box("Metal5", x_vss - 1.5, below - 1.5, array_right + 6.0, below + 1.5)
box("Metal5", x_arr - 1.0, above - 1.5, array_right + 6.0, above + 1.5)
box("Metal5", array_right + 3.0, below - 1.5, array_right + 6.0, above + 1.5)
for r, pattern in enumerate(PATTERN):
    for c, unit in enumerate(pattern):
        if BOTTOM_NET[unit] != "vss":
            continue
        x = x_arr + c * PITCH
        y = y_arr + r * PITCH
        if r == 0:
            box("Metal5", x + 26.0, below, x + 32.0, y)
        else:
            box("Metal5", x + 26.0, y + CAP_UNIT, x + 32.0, above)
level = stub("vss", x_vss, near=below)
via("Metal3", "Metal5", x_vss, level)
box("Metal5", x_vss - 1.5, below, x_vss + 1.5, level + 1.0)

# metal-only edge of the array on vss, in place of dummy units
for level in (below, above):
    box("TopMetal1", x_arr, level - 1.5, array_right + 6.0, level + 1.5)
    for x in (x_arr + 2.0, array_right - 2.0):
        via("Metal5", "TopMetal1", x, level)
box("TopMetal1", array_right + 3.0, below - 1.5, array_right + 6.0, above + 1.5)

# spines and labels
text = layer("Metal4.text")
for net in spine_nets:
    span = spine_span[net]
    if not span:
        continue
    x = spine_x[net]
    box("Metal4", x - WIRE / 2, min(span) - 0.3, x + WIRE / 2, max(span) + 0.3)
    top.shapes(text).insert(pya.DText(net, pya.DTrans(x, max(span))))

ly.write(sys.argv[1])
