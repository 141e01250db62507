#==============================================================================
# opamp.py: op-amp layout from SG13G2 PCells
#==============================================================================

import os

import pya

OUTPUT = globals().get("output", "build/gds/opamp.gds")

LAYER = {
    "activ":     (1, 0),
    "poly":      (5, 0),
    "contact":   (6, 0),
    "metal1":    (8, 0),
    "psd":       (14, 0),
    "via1":      (19, 0),
    "metal2":    (10, 0),
    "via2":      (29, 0),
    "metal3":    (30, 0),
    "pin3":      (30, 2),
    "label3":    (30, 25),
    "nwell":     (31, 0),
    "via3":      (49, 0),
    "metal4":    (50, 0),
    "via4":      (66, 0),
    "metal5":    (67, 0),
    "topvia1":   (125, 0),
    "topmetal1": (126, 0),
}

PORTS = ["vdd", "vss", "inn", "inp", "out", "nbias", "pbias", "ncas", "pcas", "pd"]

#------------------------------------------------------------------------------
# Rows of fingers
#------------------------------------------------------------------------------
# An island is one PCell whose gates are wired one by one, as [column, gate,
# column, ..., column]. A dummy has its gate and both columns on one net, so
# that it is off and LVS drops it.

NMOS_ROWS = [
    # power-down switches
    ("nmos", 0.13, [
        (0.3, ["pdb", "pd", "vss", "pd", "out1"]),
        (0.3, ["boost", "pd", "vss", "pd", "out"]),
    ]),
    # second-stage driver and the plocal diode's sink
    ("nmos", 1.0, [
        (6.0, ["vss", "vss", "vss", "out1", "out", "out1", "vss", "out1", "out", "out1", "vss", "vss", "vss"]),
        (1.0, ["plocal", "plocal", "plocal", "nbias", "vss", "vss", "vss"]),
    ]),
    # cascodes ABBA, then the booster
    ("nmos", 1.0, [
        (2.0, ["mirror", "mirror", "mirror", "ncas", "foldl"]),
        (2.0, ["out1", "boost", "foldr", "boost", "out1"]),
        (2.0, ["foldl", "ncas", "mirror", "mirror", "mirror"]),
        (2.0, ["boost", "boost", "boost", "foldr", "vss", "foldr", "boost", "boost", "boost"]),
    ]),
    # folding sinks ABBA
    ("nmos", 1.0, [
        (1.0, ["foldl", "foldl", "foldl", "nbias", "vss", "nbias", "foldr", "nbias", "vss", "nbias", "foldl", "foldl", "foldl"]),
    ]),
]

INPUT_ROWS = [
    # input pair ABBA
    ("pmos", 0.35, [
        (1.5, ["foldl", "foldl", "foldl", "inn", "tail", "inp", "foldr", "inp", "tail", "inn", "foldl", "foldl", "foldl"]),
    ]),
]

PMOS_ROWS = [
    # tail
    ("pmos", 1.0, [
        (3.0, ["tail", "tail", "tail", "pbias", "vdd", "pbias", "tail", "tail", "tail"]),
    ]),
    # mirror cascodes, AABBBBAA
    ("pmos", 0.5, [
        (2.0, ["mirror", "mirror", "mirror", "pcas", "topl", "pcas", "mirror"]),
        (2.0, ["out1", "pcas", "topr", "pcas", "out1", "pcas", "topr", "pcas", "out1"]),
        (2.0, ["mirror", "pcas", "topl", "pcas", "mirror", "mirror", "mirror"]),
    ]),
    # mirror ABBA and the booster's load
    ("pmos", 1.0, [
        (1.5, ["topl", "topl", "topl", "mirror", "vdd", "mirror", "topr", "mirror", "vdd", "mirror", "topl", "topl", "topl"]),
        (0.6, ["boost", "pbias", "vdd"]),
    ]),
    # power-down switches
    ("pmos", 0.13, [
        (0.5, ["pdb", "pd", "vdd"]),
        (0.3, ["mirror", "pdb", "vdd", "pdb", "plocal"]),
    ]),
    # second-stage load, with its diode between the halves
    ("pmos", 1.0, [
        (12.0, ["out", "out", "out", "plocal", "vdd", "plocal", "out", "plocal", "vdd"]),
        (3.0,  ["plocal", "plocal", "plocal", "plocal", "vdd", "vdd", "vdd"]),
        (12.0, ["vdd", "plocal", "out", "plocal", "vdd", "plocal", "out", "out", "out"]),
    ]),
]

# Quiet bias lines and rails separate the high-impedance nets in the channel
CHANNEL = ["vss", "out", "pdb", "pd", "vdd", "out1", "nbias", "boost", "ncas", "foldl", "pbias", "foldr",
           "pcas", "mirror", "topl", "topr", "plocal", "tail", "inp", "inn"]
RAILS = {"vss", "vdd"}

TRACK   = 0.65     # pitch of Metal2 tracks
GAP     = 0.6      # space between islands of a row
ROW_GAP = 0.8
WIRE    = 0.4      # width of Metal2 to Metal4 wires, equal to their via pads
RING    = 0.5      # width of a guard ring
MARGIN  = 1.2      # space from the devices to a ring

#------------------------------------------------------------------------------
# Drawing helpers
#------------------------------------------------------------------------------
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("opamp")
index = {name: layout.layer(*number) for name, number in LAYER.items()}


def box(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(x, y, lower, upper):
    """Stacked vias from metal number lower to upper, with landing pads."""
    for level in range(lower, upper):
        square(f"via{level}", x, y, 0.19)
    for level in range(lower, upper + 1):
        square(f"metal{level}", x, y, 0.31 if level == 1 else WIRE)


def micron(value):
    return f"{value:.4g}u"


def place(kind, x, y, params):
    cell = layout.create_cell(kind, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    return cell


#------------------------------------------------------------------------------
# Row placement
#------------------------------------------------------------------------------
tracks = []       # (net, y, rightmost via)


def nets_in_order(items):
    return list(dict.fromkeys(items))


def draw_row(kind, length, islands, x, y):
    """Draws one row with its bottom track at y; returns the top of its band and its right edge."""
    pitch = length + 0.38
    drains = nets_in_order(net for _, pattern in islands for net in pattern[0::2])
    gates = nets_in_order(net for _, pattern in islands for net in pattern[1::2])
    activ_top = y + TRACK * len(drains) + max(width for width, _ in islands)
    drain_y = {net: y + TRACK * (len(drains) - 1 - level) for level, net in enumerate(drains)}
    gate_y = {net: activ_top + 0.45 + TRACK * level for level, net in enumerate(gates)}
    reach, first = {}, x

    for width, pattern in islands:
        columns, fingers = pattern[0::2], pattern[1::2]
        count = len(fingers)
        bottom = activ_top - width
        place(kind, x, bottom, {"w": micron(width * count), "l": micron(length), "ng": str(count)})

        for number, net in enumerate(columns):
            cx = x + 0.15 + number * pitch
            box("metal1", cx - 0.08, drain_y[net], cx + 0.08, bottom)
            via(cx, drain_y[net], 1, 2)
            reach[("d", net)] = max(reach.get(("d", net), cx), cx)

        for number, net in enumerate(fingers):
            gx = x + 0.34 + length / 2 + number * pitch
            head = max(length, 0.32) / 2
            box("poly", gx - length / 2, activ_top, gx + length / 2, gate_y[net])
            box("poly", gx - head, gate_y[net] - 0.18, gx + head, gate_y[net] + 0.18)
            square("contact", gx, gate_y[net], 0.16)
            via(gx, gate_y[net], 1, 2)
            reach[("g", net)] = max(reach.get(("g", net), gx), gx)

        x += 0.68 + count * length + (count - 1) * 0.38 + GAP

    if kind == "pmos":
        box("psd", first - 0.18, activ_top - max(width for width, _ in islands) - 0.3, x - GAP + 0.18, activ_top + 0.3)

    for net in drains:
        tracks.append((net, drain_y[net], reach[("d", net)]))
    for net in gates:
        tracks.append((net, gate_y[net], reach[("g", net)]))
    return gate_y[gates[-1]] + 0.3, x - GAP


def draw_region(rows, x, y):
    """Rows stacked from y upward; returns their left, right and top edges."""
    right = x
    for kind, length, islands in rows:
        y, edge = draw_row(kind, length, islands, x, y)
        right = max(right, edge)
        y += ROW_GAP
    return x, right, y - ROW_GAP


def draw_ring(x1, y1, x2, y2, tie):
    """A tie ring of width RING whose inner edge is the box given."""
    for sx1, sy1, sx2, sy2 in [(x1 - RING, y1 - RING, x2 + RING, y1), (x1 - RING, y2, x2 + RING, y2 + RING),
                               (x1 - RING, y1, x1, y2), (x2, y1, x2 + RING, y2)]:
        box("activ", sx1, sy1, sx2, sy2)
        box("metal1", sx1, sy1, sx2, sy2)
        if tie == "p":
            box("psd", sx1 - 0.1, sy1 - 0.1, sx2 + 0.1, sy2 + 0.1)
        long = max(sx2 - sx1, sy2 - sy1)
        count = int((long - 0.5) / 0.5)
        for step in range(count + 1):
            offset = (long - 0.5 * count) / 2 + 0.5 * step
            if sx2 - sx1 > sy2 - sy1:
                square("contact", sx1 + offset, (sy1 + sy2) / 2, 0.16)
            else:
                square("contact", (sx1 + sx2) / 2, sy1 + offset, 0.16)


#------------------------------------------------------------------------------
# Floor plan
#------------------------------------------------------------------------------
channel_x, x = {}, 0.0
for net in CHANNEL:
    wide = net in RAILS
    channel_x[net] = x + (0.4 if wide else 0.2)
    x += 1.3 if wide else 0.7
region_x = x + 1.5 + RING + MARGIN


def draw_tied(rows, y, tie, net):
    """Rows inside a tie ring, in an n-well for PMOS; returns its right and top edges and its rows' span."""
    well = 0.5 if tie == "n" else 0.0
    inner = MARGIN + RING + well
    start = len(tracks)
    x1, x2, y2 = draw_region(rows, region_x, y + inner)
    y1 = y + inner
    draw_ring(x1 - MARGIN, y1 - MARGIN, x2 + MARGIN, y2 + MARGIN, tie)
    if tie == "n":
        box("nwell", x1 - inner, y1 - inner, x2 + inner, y2 + inner)
    for track_net, track_y, _ in tracks[start:]:
        if track_net == net:
            square("via1", x1 - MARGIN - RING / 2, track_y, 0.19)
    return x2 + inner, y2 + inner, (y1, y2)


# NMOS in a vss ring, then the input pair in a well of its own tied to tail,
# then the PMOS well, so that the folding nodes stay short
nmos_right, edge, _ = draw_tied(NMOS_ROWS, 0.0, "p", "vss")
input_right, edge, input_span = draw_tied(INPUT_ROWS, edge + 3.0, "n", "tail")
pmos_right, edge, _ = draw_tied(PMOS_ROWS, edge + 3.0, "n", "vdd")

#------------------------------------------------------------------------------
# Miller capacitor and nulling resistor
#------------------------------------------------------------------------------
right = max(nmos_right, input_right, pmos_right) + 3.0
cap_y = round(sum(input_span) / 2 - 9.0, 2)

# rppd, out1 at its foot and zero at its head, each contact 0.28 um off the body
resistor_x, resistor_y = right, cap_y - 6.0
place("rppd", resistor_x, resistor_y, {"w": "1u", "l": "24u", "b": "0"})
foot = (resistor_x + 0.5, resistor_y - 0.28)
head = (resistor_x + 0.5, resistor_y + 24.28)
via(*foot, 1, 4)
via(*head, 1, 4)

# cap_cmim, zero on TopMetal1 and out on the Metal5 plate
cap_x = resistor_x + 5.0
place("cmim", cap_x, cap_y, {"w": "18u", "l": "18u"})
box("metal5", cap_x - 3.0, cap_y - 0.6, cap_x - 0.6, cap_y + 1.4)
out_tab = (cap_x - 2.2, cap_y + 0.4)
via(*out_tab, 4, 5)
zero_pad = (cap_x - 2.6, head[1])
box("metal5", zero_pad[0] - 1.0, zero_pad[1] - 1.0, zero_pad[0] + 1.0, zero_pad[1] + 1.0)
square("topvia1", zero_pad[0], zero_pad[1], 0.42)
via(zero_pad[0] + 0.6, zero_pad[1] - 0.6, 4, 5)
box("topmetal1", zero_pad[0] - 1.0, zero_pad[1] - 1.0, cap_x + 2.0, zero_pad[1] + 1.0)
box("metal4", head[0] - 0.2, head[1] - 0.2, zero_pad[0] + 0.8, head[1] + 0.2)
box("metal4", zero_pad[0] + 0.4, head[1] - 0.8, zero_pad[0] + 0.8, head[1] + 0.2)

#------------------------------------------------------------------------------
# Tracks and channel
#------------------------------------------------------------------------------
spans = {}
for net, y, reach in tracks:
    box("metal2", channel_x[net] - WIRE / 2, y - WIRE / 2, reach + WIRE / 2, y + WIRE / 2)
    via(channel_x[net], y, 2, 3)
    spans.setdefault(net, []).append(y)

for net, (px, py) in [("out1", foot), ("out", out_tab)]:
    box("metal4", channel_x[net] - 0.2, py - 0.2, px + 0.2, py + 0.2)
    via(channel_x[net], py, 3, 4)
    spans[net].append(py)

for net, ys in spans.items():
    half = 0.3 if net in RAILS else WIRE / 2
    box("metal3", channel_x[net] - half, min(ys) - 0.2, channel_x[net] + half, max(ys) + 0.2)

# port labels on the channel
for net in PORTS:
    y = round(sum(spans[net]) / len(spans[net]), 2)
    square("pin3", channel_x[net], y, 0.3)
    top.shapes(index["label3"]).insert(pya.DText(net, channel_x[net], y))

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
