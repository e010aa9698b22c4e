"""Draws logcore from the SG13G2 PCells: $PYTHON_EXE layout/logcore.py build/gds/logcore.gds"""

import os
import sys

root = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [root, root + "/pycell4klayout-api/source/python"]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# device sizes as in circuits/logcore.sp, a line for each instance: PCell, W um, L um, ng
SIZES = {
    "MC": ("nmos", 110, 2, 22),
    "MCC": ("nmos", 20, 1, 2),
    "MF": ("nmos", 10, 2, 4),
    "MFSa": ("nmos", 0.4, 10, 1),
    "MFSb": ("nmos", 0.4, 10, 1),
    "MFBa": ("nmos", 10, 10, 1),
    "MFBb": ("nmos", 10, 10, 1),
    "MFBc": ("nmos", 10, 10, 1),
    "MFBd": ("nmos", 10, 10, 1),
    "MFBe": ("nmos", 10, 10, 1),
    "ME1R": ("nmos", 18, 6, 2),
    "ME1RCa": ("nmos", 1, 10, 1),
    "ME1RCb": ("nmos", 1, 10, 1),
    "ME1F": ("nmos", 0.15, 10, 1),
    "ME1FBa": ("nmos", 10, 10, 1),
    "ME1FBb": ("nmos", 10, 10, 1),
    "ME1FBc": ("nmos", 10, 10, 1),
    "ME1FBd": ("nmos", 10, 10, 1),
    "ME1FBe": ("nmos", 10, 10, 1),
    "ME1O": ("nmos", 18, 6, 2),
    "ME1OCa": ("nmos", 1, 10, 1),
    "ME1OCb": ("nmos", 1, 10, 1),
    "ME1K": ("cmim", 24, 24, 1),
    "ME2R": ("nmos", 60, 2, 6),
    "ME2RC": ("nmos", 3, 10, 1),
    "ME2F": ("nmos", 0.28, 10, 1),
    "ME2FBa": ("nmos", 8, 10, 1),
    "ME2FBb": ("nmos", 8, 10, 1),
    "ME2FBc": ("nmos", 8, 10, 1),
    "ME2O": ("nmos", 60, 2, 6),
    "ME2OC": ("nmos", 3, 10, 1),
    "ME2KR": ("rhigh", 0.5, 85, 1),
    "ME2K1": ("cmim", 64, 64, 1),
    "ME2K2": ("cmim", 64, 64, 1),
    "MX": ("nmos", 110, 2, 22),
    "MXC": ("nmos", 20, 1, 2),
    "NTa": ("nmos", 10, 10, 1),
    "NTb": ("nmos", 10, 10, 1),
    "NTc": ("nmos", 10, 10, 1),
    "NA": ("nmos", 10, 10, 2),
    "NB": ("nmos", 10, 10, 2),
    "PA": ("pmos", 15, 10, 3),
    "PB": ("pmos", 15, 10, 3),
    "CF1": ("cmim", 44, 44, 1),
    "CF2": ("cmim", 40, 40, 1),
    "P2": ("pmos", 10, 10, 2),
    "ND": ("nmos", 1, 0.5, 1),
    "MS": ("nmos", 8, 0.5, 8),
    "PSa": ("pmos", 6, 10, 1),
    "PSb": ("pmos", 6, 10, 1),
    "PB2a": ("pmos", 8, 8, 2),
    "PB2b": ("pmos", 8, 8, 2),
    "CU": ("cmim", 57.7, 57.7, 1),
}

# MIM budget of rule MIM.gR, 174,800 um2 on a chip. This cell holds 32 units of
# 3,329 um2, the followers' 1,936 and 1,600 um2 capacitors and the E-cells' 576
# and 2 x 4,096 um2, 118,832 um2. bias_gen and conveyor add two units each,
# output_mirror one and tuning_dac one 100 um2 capacitor, so the whole IP holds
# 135,577 um2. The array is therefore edged by metal strips, not units.

DEVICE_GAP = 2.0
WELL_GAP = 3.5
TRACK_PITCH = 0.8
SPINE_PITCH = 0.8
WIRE = 0.3
TAP = 0.78
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Metal3": (30, 0), "Metal3.text": (30, 25), "NWell": (31, 0), "Metal4": (50, 0), "Metal4.text": (50, 25),
    "Metal5": (67, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0), "TopMetal2.text": (134, 25),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# The log devices' source nets carry up to 4.5 uA each. They are drawn wide: via
# arrays up to a Metal5 plate over each device, a TopMetal1 bus along each row and
# a TopMetal2 trunk over the devices.
WIDE = ["v1", "vu", "v2"]
BUS = 2.2
BUS_GAP = 1.7
BUS_MARGIN = 0.9
TRUNK = 12.0
TRUNK_GAP = 5.0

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


def fill(bottom, upper, x1, y1, x2, y2):
    """As many vias in parallel as fit in the box, centred."""
    if upper == "TopMetal2":
        pitch, extra, key = 1.96, -0.06, "vt2"
    elif upper == "TopMetal1":
        pitch, extra, key = 0.84, 0.42, "vt1"
    else:
        pitch, extra, key = 0.41, -0.12, "vn"
    columns = max(1, int((abs(x2 - x1) - extra) / pitch))
    rows = max(1, int((abs(y2 - y1) - extra) / pitch))
    place("via_stack", (x1 + x2) / 2, (y1 + y2) / 2, b_layer=bottom, t_layer=upper,
          **{key + "_columns": columns, key + "_rows": rows})
    for name in METALS[METALS.index(bottom) + 1:METALS.index(upper)]:
        box(name, x1, y1, x2, y2)


# wiring: every terminal drops on Metal2 to its net's Metal3 track in the
# channel above or below its row, and every track ends on the net's Metal4 spine
drops = []
nets_seen = []
plates = []

# A series stack's inner nets stay in their row: drains and sources both drop to
# the channel below, where one track joins them without a spine.
stack_nets = set()


def drop(channel, net, x, y):
    if net not in nets_seen:
        nets_seen.append(net)
    drops.append((channel, net, x, y))


def transistor(kind, w, l, ng, x, y, d, g, s, row):
    """One PCell with its Activ corner at (x, y); returns its right edge and top."""
    place(kind, x, y, w=um(w), l=um(l), ng=str(ng))
    finger = w / ng

    # Fingers under 0.3 um get a dogbone Activ, which moves the gate and drain.
    narrow = finger < 0.3
    pitch = l + (0.44 if narrow else 0.38)
    offset = 0.37 if narrow else 0.34
    activ = max(finger, 0.3)
    columns = [x + k * pitch + 0.15 for k in range(ng + 1)]
    top_y = y + activ
    right = x + ng * pitch + 0.3

    # gate bar over the poly ends, one contact a finger
    last_gate = x + (ng - 1) * pitch + offset + l
    box("GatPoly", x + offset, y + (activ + finger) / 2 + 0.15, last_gate, top_y + 0.52)
    for k in range(ng):
        centre = x + k * pitch + offset + l / 2
        box("Cont", centre - 0.08, top_y + 0.27, centre + 0.08, top_y + 0.43)
    box("Metal1", x - 0.6, top_y + 0.22, last_gate, top_y + 0.48)
    if g in WIDE:
        via("Metal1", "Metal5", x - 0.4, top_y + 0.35)
        plates.append((g, row, x - 0.7, right))
    else:
        via("Metal1", "Metal2", x - 0.4, top_y + 0.35)
        drop(row + ".up", g, x - 0.4, top_y + 0.35)

    # drains joined on Metal2, or each stacked up to a plate
    middle = y + activ / 2
    drains = columns[1::2]
    if d in WIDE:
        for column in drains:
            box("Metal1", column - 0.15, y, column + 0.15, top_y)
            fill("Metal1", "Metal5", column - 0.15, y, column + 0.15, top_y)
        plates.append((d, row, x, right))
    else:
        for column in drains:
            box("Metal1", column - 0.15, middle - 0.16, column + 0.15, middle + 0.16)
            via("Metal1", "Metal2", column, middle)
        box("Metal2", drains[0] - WIRE / 2, middle - WIRE / 2, drains[-1] + WIRE / 2, middle + WIRE / 2)
        drop(row + (".down" if d in stack_nets else ".up"), d, drains[-1], middle)

    # sources joined on Metal1 below, wide ones on a strap under a via array
    sources = columns[0::2]
    if s in WIDE:
        half = min(0.7, pitch / 2 - 0.5)
        for column in sources:
            box("Metal1", column - half, y - 0.45, column + half, top_y - 0.05)
        strap = (sources[0] - half, y - 1.45, max(sources[-1] + half, right), y - 0.45)
        box("Metal1", *strap)
        fill("Metal1", "Metal5", *strap)
        plates.append((s, row, strap[0], strap[2]))
    else:
        for column in sources:
            box("Metal1", column - 0.08, y - 0.45, column + 0.08, y + 0.1)
        box("Metal1", sources[0] - 0.15, y - 0.75, sources[-1] + 0.15, y - 0.45)
        via("Metal1", "Metal2", sources[0], y - 0.6)
        drop(row + ".down", s, sources[0], y - 0.6)
    return right, top_y


def piece(name, fingers):
    """A share of a device: whole fingers, or one finger of part of its width."""
    kind, w, l, ng = SIZES[name]
    return kind, w / ng * fingers, l, max(1, int(fingers))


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


def terminals(items, side):
    nets = []
    for item in items:
        if item[0] == "well":
            wanted = (item[1],) if side == "down" else ()
        elif side == "wide":
            wanted = item[2:]
        elif item[2] in stack_nets:
            wanted = (item[4], item[2]) if side == "down" else (item[3],)
        else:
            wanted = (item[4],) if side == "down" else (item[3], item[2])
        for net in wanted:
            if net not in nets and (net in WIDE) == (side == "wide"):
                nets.append(net)
    return nets


# The followers' inner nets get an empty track or spine slot beside them, because
# coupling between them takes loop phase margin.
def slots(nets):
    """Offset of each net in its channel or spine group, in pitches, and the count used."""
    offsets = {}
    used = 0
    for net in nets:
        used += 2 if net.startswith("xf") else 1
        offsets[net] = used - 1
    return offsets, used


channels = {}
row_bands = []
row_base = {}
bus_bands = {}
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
        right, device_top = transistor(*piece(device, count), x, y0, d, g, s, name)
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
        band_low = y
        wide = terminals(items, "wide")
        nets = terminals(items, "down")
        channels[name + ".down"] = (y + 0.5, nets)
        y += slots(nets)[1] * TRACK_PITCH + 1.6
        if any(item[0] != "well" and item[4] in WIDE for item in items):
            y += 1.0
        if any(item[0] == "well" for item in items):
            y += 2.8
        row_right, row_top = draw_row(name, items, TAP + margin + 1.0, y)
        right = max(right, row_right)
        row_bands.append((y, row_top))
        row_base[name] = y
        nets = terminals(items, "up")
        y = row_top + 1.4
        channels[name + ".up"] = (y + 0.5, nets)
        y += slots(nets)[1] * TRACK_PITCH + 0.6

        # room for one TopMetal1 bus a wide net across the row
        if wide:
            y = max(y, band_low + len(wide) * (BUS + BUS_GAP) - BUS_GAP + 2 * BUS_MARGIN)
            bus_bands[name] = (band_low, y, wide)
    ring_top = y + margin + TAP
    groups.append((right + margin + TAP + 1.0, y0, ring_top, row_base[rows[0][0]], seams))
    return ring_top


def stack(name, letters, top, gate, bottom, inner, count=None):
    """A series stack from its top device down, inner nets inner_1, inner_2 ..."""
    nets = [top] + [f"{inner}_{k}" for k in range(1, len(letters))] + [bottom]
    stack_nets.update(nets[1:-1])
    return [(name + letter, count or fingers(name + letter), nets[k], gate, nets[k + 1])
            for k, letter in enumerate(letters)]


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
              ("MF", fingers("MF"), "vu", "mfg", "vss")]
     + stack("MFS", "ab", "vdd", "in", "mfg", "xmfs") + stack("MFB", "abcde", "mfg", "vbn", "vss", "xmfb")),
]

# E-cell 1: A B B A, one finger a piece
A = ("ME1R", 1, "d1r", "g1", "v1")
B = ("ME1O", 1, "d1o", "g1", "v2")
ecell1_group = [
    ("e1", [("ME1R", 1, D, D, D), A, B, B, A, ("ME1R", 1, D, D, D)]),
    ("e1c", [("ME1RCa", 1, D, D, D)] + stack("ME1RC", "ab", "g1d", "g1d", "d1r", "xme1rc")
     + stack("ME1OC", "ab", "v1c", "g1d", "d1o", "xme1oc") + [("ME1RCa", 1, D, D, D), ("ME1F", 1, "vdd", "g1d", "g1")]
     + stack("ME1FB", "abcde", "g1", "vbn", "vss", "xme1fb")),
]

# E-cell 2: common centroid over its twelve fingers
ecell2_order = "ABBAABBAABBA"
finger_of = {"A": ("ME2R", 1, "d2r", "g2", "v2"), "B": ("ME2O", 1, "d2o", "g2", "vu")}
ecell2_group = [
    ("e2", [("ME2R", 1, D, D, D)] + [finger_of[c] for c in ecell2_order] + [("ME2R", 1, D, D, D)]),
    ("e2c", [("ME2RC", 1, D, D, D), ("ME2RC", 1, "g2d", "g2d", "d2r"), ("ME2OC", 1, "v2c", "g2d", "d2o"),
             ("ME2RC", 1, D, D, D), ("ME2F", 1, "vdd", "g2d", "g2")]
     + stack("ME2FB", "abc", "g2", "vbn", "vss", "xme2fb")),
]


# followers: every matched device in two halves, "A1" is a half of XNA of follower 1
def halves(kinds, order):
    return [kinds[code[0]](code[1]) for code in order.split()]


def shifter(i):
    return stack("PS", "ab", "vss", f"v{i}", f"xf{i}_fb", f"xf{i}_xps", fingers("PSa") / 2)


def bias(i):
    return stack("PB2", "ab", f"xf{i}_fb", "vbp", "vdd", f"xf{i}_xpb2", fingers("PB2a") / 2)


pair = {"A": lambda i: ("NA", fingers("NA") / 2, f"xf{i}_na", f"v{i}c", f"xf{i}_tail"),
        "B": lambda i: ("NB", fingers("NB") / 2, f"xf{i}_nb", f"xf{i}_fb", f"xf{i}_tail")}
load = {"A": lambda i: ("PA", fingers("PA") / 2, f"xf{i}_na", f"xf{i}_na", "vdd"),
        "B": lambda i: ("PB", fingers("PB") / 2, f"xf{i}_nb", f"xf{i}_na", "vdd")}
sink = {"S": lambda i: ("MS", fingers("MS") / 2, f"v{i}", f"xf{i}_ob", "vss"),
        "D": lambda i: ("ND", fingers("ND"), f"xf{i}_ob", f"xf{i}_ob", "vss")}

# pairs: A1 B1 B2 A2 over A2 B2 B1 A1. The sink diodes are not halved, because
# their halves would be under a micron wide, so they sit whole in the middle.
pair_dummy = ("NA", 1, D, D, D)
sink_dummy = ("MS", 1, D, D, D)
follower_n_group = [
    ("fin1", [pair_dummy] + halves(pair, "A1 B1 B2 A2") + [pair_dummy]),
    ("fin2", [pair_dummy] + halves(pair, "A2 B2 B1 A1") + [pair_dummy]),
    ("fsink", [sink_dummy] + halves(sink, "S1 S2 D1 D2 S2 S1") + [sink_dummy]
     + stack("NT", "abc", "xf1_tail", "vbn", "vss", "xf1_xnt")
     + stack("NT", "abc", "xf2_tail", "vbn", "vss", "xf2_xnt")),
]

# loads as the pairs, shifters each in a well of its own source, one well per bulk net
load_dummy = ("PA", 1, "vdd", "vdd", "vdd")
shift_dummy = ("PSa", 0.5, "xf1_fb", "xf1_fb", "xf1_fb")
bias_dummy = ("PB2a", 1, "vdd", "vdd", "vdd")
follower_p_group = [
    ("fload1", [("well", "vdd"), load_dummy] + halves(load, "A1 B1 B2 A2")
     + [load_dummy, ("P2", fingers("P2"), "xf1_ob", "xf1_nb", "vdd")]),
    ("fload2", [("well", "vdd"), load_dummy] + halves(load, "A2 B2 B1 A1")
     + [load_dummy, ("P2", fingers("P2"), "xf2_ob", "xf2_nb", "vdd")]),
    ("fshift", [("well", "xf1_fb"), shift_dummy] + shifter(1) + [("well", "xf2_fb")] + shifter(2)
     + shifter(2)[::-1] + [("well", "xf1_fb")] + shifter(1)[::-1] + [shift_dummy]),
    ("fbias", [("well", "vdd"), bias_dummy] + bias(1) + bias(2) + bias(2)[::-1] + bias(1)[::-1] + [bias_dummy]),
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

# wide nets: plates, row buses and trunks over the middle of the log array
log_middle = groups[0][0] / 2
trunk_x = {net: log_middle + (index - 1) * (TRUNK + TRUNK_GAP) for index, net in enumerate(WIDE)}
trunk_span = {net: [] for net in WIDE}
for row, (low, high, nets) in bus_bands.items():
    levels = (low + high) / 2 + (BUS + BUS_GAP) * (len(nets) - 1) / 2
    for index, net in enumerate(nets):
        level = levels - index * (BUS + BUS_GAP)
        ends = [trunk_x[net] - TRUNK / 2, trunk_x[net] + TRUNK / 2]
        for name, plate_row, x1, x2 in plates:
            if plate_row != row:
                continue
            if index == 0:
                box("Metal5", x1, low + 0.3, x2, high - 0.3)
            if name == net:
                fill("Metal5", "TopMetal1", x1, level - BUS / 2, x2, level + BUS / 2)
                ends += [x1, x2]
        box("TopMetal1", min(ends), level - BUS / 2, max(ends), level + BUS / 2)
        fill("TopMetal1", "TopMetal2", ends[0], level - BUS / 2, ends[1], level + BUS / 2)
        trunk_span[net].append(level)
for net, x in trunk_x.items():
    box("TopMetal2", x - TRUNK / 2, min(trunk_span[net]) - BUS / 2, x + TRUNK / 2, max(trunk_span[net]) + BUS / 2)

# spines, ports first in the subcircuit's order
PORTS = "vdd vss in ey vg vbc vbn vbp v1c g1d v2c g2d v1 v2".split()
spine_nets = [net for net in PORTS + nets_seen if net not in WIDE and net not in stack_nets]
spine_nets = [net for index, net in enumerate(spine_nets) if net not in spine_nets[:index]]

# The followers' inner nets have their own spines just beside the follower groups.
inner = [net for net in spine_nets if net.startswith("xf")]
offsets, used = slots(inner)
inner_left = max(group[0] for group in groups[3:]) + 3.0
spine_x = {net: inner_left + offset * SPINE_PITCH for net, offset in offsets.items()}
main_left = max(device_right + 3.0, inner_left + used * SPINE_PITCH + 1.0)
offsets, _ = slots([net for net in spine_nets if net not in inner])
spine_x.update({net: main_left + offset * SPINE_PITCH for net, offset in offsets.items()})
spine_right = max(spine_x.values())
spine_span = {net: [] for net in spine_nets}

# drops and tracks
track_y = {}
for name, (base, nets) in channels.items():
    for net, offset in slots(nets)[0].items():
        track_y[(name, net)] = base + offset * TRACK_PITCH
track_ends = {}
for channel, net, x, start in drops:
    level = track_y[(channel, net)]
    box("Metal2", x - WIRE / 2, min(start, level) - 0.1, x + WIRE / 2, max(start, level) + 0.1)
    via("Metal2", "Metal3", x, level)
    track_ends.setdefault((channel, net), []).append(x)
for (channel, net), ends in track_ends.items():
    level = track_y[(channel, net)]
    if net in stack_nets:
        box("Metal3", min(ends) - 0.2, level - WIRE / 2, max(ends) + 0.2, level + WIRE / 2)
        top.shapes(layout.layer(*LAYERS["Metal3.text"])).insert(pya.DText(net, pya.DTrans(min(ends), level)))
        continue
    box("Metal3", min(ends) - 0.2, level - WIRE / 2, spine_x[net] + 0.2, level + WIRE / 2)
    via("Metal3", "Metal4", spine_x[net], level)
    spine_span[net].append(level)

# Stubs from the spines run at the height of a device row, where no track is.
stub_heights = []
for row_bottom, row_top in row_bands:
    level = row_bottom + 0.8
    while level < row_top - 0.6:
        stub_heights.append(level)
        level += 1.6


def take_height(near, floor=None):
    """The free stub height nearest to near, at or above floor, now taken."""
    level = min((height for height in stub_heights if floor is None or height >= floor),
                key=lambda height: abs(height - near))
    stub_heights.remove(level)
    return level


def stub(net, x_end, near, floor=None):
    level = take_height(near, floor)
    box("Metal3", min(spine_x[net], x_end) - 0.2, level - WIRE / 2, max(spine_x[net], x_end) + 0.2, level + WIRE / 2)
    via("Metal3", "Metal4", spine_x[net], level)
    spine_span[net].append(level)
    return level


for right, _, _, first_row, _ in groups:
    level = stub("vss", right - TAP / 2, first_row + 1.0)
    via("Metal1", "Metal3", right - TAP / 2, level)

# small capacitors to vss in a column upward from E-cell 1, each reached beside its plates
x_caps = spine_right + 6.0
floor = row_base["e1"]
k_levels = []
for name, net in (("ME1K", "g1d"), ("ME2K1", "g2k"), ("ME2K2", "g2k"), ("CF1", "xf1_nb"), ("CF2", "xf2_nb")):
    _, side, _, _ = SIZES[name]
    if net == "g2k":
        level = take_height(floor, floor)
        k_levels.append(level)
    else:
        level = stub(net, x_caps + side + 4.0, floor, floor)
        via("Metal3", "TopMetal1", x_caps + side + 3.0, level)
    floor = level + side + 4.0
    place("cmim", x_caps, level - 3.0, w=um(side), l=um(side))
    box("TopMetal1", x_caps + side / 2, level - 1.0, x_caps + side + 4.0, level + 1.0)
    low = stub("vss", x_caps - 3.0, level - 1.6)
    box("Metal5", x_caps - 4.0, min(low, level) - 1.0, x_caps + 1.0, max(low, level) + 1.0)
    via("Metal3", "Metal5", x_caps - 3.0, low)

# E-cell 2's zero resistor stands beside its capacitors. Their plates join it on
# TopMetal1, and its far end drops to g2d's stub at the nearest free height.
_, side, _, _ = SIZES["ME2K1"]
_, width, length, _ = SIZES["ME2KR"]
x_zero = x_caps + side + 8.0
end = x_zero + width / 2
place("rhigh", x_zero, k_levels[0] + 0.28, w=um(width), l=um(length))
box("TopMetal1", x_caps + side + 2.0, k_levels[0] - 1.0, x_caps + side + 4.0, k_levels[1] + 1.0)
box("TopMetal1", x_caps + side + 2.0, k_levels[0] - 1.0, end + 1.0, k_levels[0] + 1.0)
via("Metal1", "TopMetal1", end, k_levels[0])
far = k_levels[0] + length + 0.56
level = stub("g2d", end, far)
via("Metal1", "Metal2", end, far)
box("Metal2", end - WIRE / 2, min(far, level) - 0.3, end + WIRE / 2, max(far, level) + 0.3)
via("Metal2", "Metal3", end, level)

# capacitor array, point-symmetric, row 0 at the bottom: A is C1, B is C2, C the compressor's
PATTERN = ["CABAABAC", "ABAAAABA", "ABAAAABA", "CABAABAC"]
TOP_NET = {"A": "v1c", "B": "v2c", "C": "in"}
BOTTOM_NET = {"A": "vg", "B": "vg", "C": "vss"}
LINE_OFFSET = {"in": 14.0, "v1c": 29.0, "v2c": 44.0}
_, unit, _, _ = SIZES["CU"]
PITCH = unit + 4.3
x_array = x_caps + max(SIZES[name][1] for name in ("ME1K", "ME2K1", "ME2K2", "CF1", "CF2")) + 45.0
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

# spines and labels, ports first; the wide nets are labelled on their trunks
for net in PORTS + [net for net in spine_nets + WIDE if net not in PORTS]:
    if net in WIDE:
        x, level, text = trunk_x[net], max(trunk_span[net]), "TopMetal2.text"
    else:
        span = spine_span[net]
        x, level, text = spine_x[net], max(span), "Metal4.text"
        box("Metal4", x - WIRE / 2, min(span) - 0.3, x + WIRE / 2, level + 0.3)
    top.shapes(layout.layer(*LAYERS[text])).insert(pya.DText(net, pya.DTrans(x, level)))

layout.write(sys.argv[1])
