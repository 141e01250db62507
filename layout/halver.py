#==============================================================================
# halver.py: reference pairs and switches from SG13G2 PCells
#==============================================================================

import os

import pya

OUTPUT = globals().get("output", "build/gds/halver.gds")

#------------------------------------------------------------------------------
# Switches of one pair capacitor
#------------------------------------------------------------------------------
# One row per device, left to right along the capacitor's bank. top and bottom
# are the capacitor's plates, load_source and bottom_source its pair's
# reference nets, {x} its letter, and share its pair's share line. Every
# device is drawn in fingers of 1 um, which keeps the strips to the tracks
# short.

# device  kind    width  left             gate                right
SWITCHES = [
    ("LN",   "nmos", 2.0, "load_source",   "load_{x}",         "top"),
    ("LDN",  "nmos", 1.0, "top",           "load_{x}_b",       "top"),
    ("MN",   "nmos", 1.0, "mid",           "mid_{x}",          "top"),
    ("MDN",  "nmos", 1.0, "top",           "mid_{x}_b",        "top"),
    ("LP",   "pmos", 2.0, "load_source",   "load_{x}_b",       "top"),
    ("LDP",  "pmos", 1.0, "top",           "load_{x}",         "top"),
    ("MP",   "pmos", 1.0, "mid",           "mid_{x}_b",        "top"),
    ("MDP",  "pmos", 1.0, "top",           "mid_{x}",          "top"),
    ("SDP",  "pmos", 2.0, "top",           "short_{x}",        "top"),
    ("HDP",  "pmos", 2.0, "top",           "share",            "top"),
    ("SP",   "pmos", 4.0, "top",           "short_{x}_b",      "bottom"),
    ("VDP",  "pmos", 4.0, "bottom",        "vgbottom_{x}",     "bottom"),
    ("VP",   "pmos", 8.0, "bottom",        "vgbottom_{x}_b",   "vg"),
    ("RP",   "pmos", 4.0, "bottom_source", "refbottom_{x}_b",  "bottom"),
    ("GP",   "pmos", 1.0, "g",             "read_{x}_b",       "bottom"),
    ("GDP",  "pmos", 1.0, "bottom",        "read_{x}",         "bottom"),
    ("GDN",  "nmos", 1.0, "bottom",        "read_{x}_b",       "bottom"),
    ("GN",   "nmos", 1.0, "g",             "read_{x}",         "bottom"),
    ("RN",   "nmos", 4.0, "bottom_source", "refbottom_{x}",    "bottom"),
]

# Each capacitor is the same drawing mirrored about the array's centre lines,
# its bank in the channel between the two rows of capacitors, so that A and
# B, and C and D, sit on the diagonals and every plate reaches its bank alike
# letter  load_source  bottom_source  share        halving gate    mirror x  mirror y
PAIRS = {
    "a":  ("vrefp",    "vcm",         "share_pos", "share_pos_b",  False,    False),
    "c":  ("vcm",      "vrefp",       "share_neg", "share_neg_b",  True,     False),
    "d":  ("vcm",      "vrefp",       "share_neg", "share_neg_b",  False,    True),
    "b":  ("vrefp",    "vcm",         "share_pos", "share_pos_b",  True,     True),
}

# The halving switch of each pair is drawn as two halves in parallel at the
# channel's centre, one beside each top plate's line, so that both plates
# reach it alike. The pairs' halves sit at different heights and their lines
# at different distances from the centre line.
# share       height  line
HALVES = {
    "share_pos":  (7.5,   3.6),
    "share_neg":  (10.5,  4.4),
}
HALVING_HALF = 2.0

#------------------------------------------------------------------------------
# Dimensions (um)
#------------------------------------------------------------------------------
CAPACITOR     = 36.5
GAP           = 5.0
FRAME         = (44.1, 50.6)
FRAME_END     = 0.5
DUMMY         = (44.7, 48.7)
DUMMY_END     = 2.4
RUN_TRACK     = 51.3
RING_PITCH    = 1.2
PLATE_TRACK   = 58.2
PITCH         = 0.6
TRACK         = 0.3
DEVICE_GAP    = 0.3
FINGER        = 1.0
SHIELD        = 0.6
CHANNEL       = 72.4
RING_END      = 44.8
LINK          = 45.3
LINK_GAP      = 2.4
VSS_LINK      = 44.5
HALF_OFFSET   = 1.2
COLUMN        = 2.9
COLUMN_SHIELD = 4.9
STUB          = 2.0
STUB_END      = 8.6

# Tracks of the read nets along the channel, farthest from the devices first.
# G takes the outer edge with one neighbour 1.2 um away, because every fF on
# G moved d by about -0.7 uV at tt.
# net      track
INNER_RING = {
    "g":      52.2,
    "vrefp":  53.7,
    "vcm":    54.6,
    "mid":    55.8,
    "vg":     57.0,
}
OUTER_RING = ["share_pos_b", "share_neg_b", "share_pos", "share_neg", "vss", "vdd"]

LAYER = {
    "activ":     (1, 0),
    "poly":      (5, 0),
    "contact":   (6, 0),
    "nwell":     (31, 0),
    "psd":       (14, 0),
    "metal1":    (8, 0),
    "via1":      (19, 0),
    "metal2":    (10, 0),
    "via2":      (29, 0),
    "metal3":    (30, 0),
    "via3":      (49, 0),
    "metal4":    (50, 0),
    "via4":      (66, 0),
    "metal5":    (67, 0),
    "topvia1":   (125, 0),
    "topmetal1": (126, 0),
    "label2":    (10, 25),
}

METALS = ["metal1", "metal2", "metal3", "metal4", "metal5"]
VIAS   = ["via1", "via2", "via3", "via4"]


#------------------------------------------------------------------------------
# Drawing
#------------------------------------------------------------------------------
class Pen:
    def __init__(self, layout, cell, trans=None):
        self.layout, self.cell = layout, cell
        self.trans = trans or pya.DCplxTrans()

    def moved(self, trans):
        return Pen(self.layout, self.cell, self.trans * trans)

    def box(self, layer, x1, y1, x2, y2):
        box = self.trans * pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layout.layer(*LAYER[layer])).insert(snap(box))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def line(self, layer, x1, y1, x2, y2, width=TRACK):
        half = width / 2
        self.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def label(self, text, x, y):
        where = self.trans * pya.DPoint(x, y)
        self.cell.shapes(self.layout.layer(*LAYER["label2"])).insert(pya.DText(text, where.x, where.y))

    def device(self, name, x, y, **parameters):
        pcell = self.layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in parameters.items()})
        place = self.trans * pya.DCplxTrans(1, 0, False, x, y)
        self.cell.insert(pya.DCellInstArray(pcell.cell_index(), place))

    def stack(self, x, y, low, high):
        # Vias with pads from metal low up to metal high; 0.39 pads meet the
        # minimum area of Metal2 to Metal5
        for level in range(low, high):
            self.square(VIAS[level - 1], x, y, 0.19)
        for level in range(low, high + 1):
            self.square(METALS[level - 1], x, y, 0.3 if level == 1 else 0.39)

    def top_via(self, x, y):
        self.square("topvia1", x, y, 0.42)
        self.square("metal5", x, y, 0.62)
        self.square("topmetal1", x, y, 1.64)


def grid(value):
    return round(value / 0.005) * 0.005


def snap(box):
    return pya.DBox(*(grid(value) for value in (box.left, box.bottom, box.right, box.top)))


def contact_column(pen, x, y1, y2):
    count = int((y2 - y1 - 0.14) / 0.36)
    start = (y1 + y2) / 2 - (count - 1) * 0.18
    for step in range(count):
        pen.square("contact", x, start + step * 0.36, 0.16)


#------------------------------------------------------------------------------
# Bank of one capacitor
#------------------------------------------------------------------------------
def fingers(width):
    return max(1, round(width / FINGER))


def bank_layout():
    """x of each device, tap and well along the bank, from its left end."""
    runs, x = [], 0.0
    for row in SWITCHES:
        if runs and runs[-1][0] == row[1]:
            runs[-1][1].append(row)
        else:
            runs.append((row[1], [row]))
    places, taps, wells = {}, [], []
    for kind, rows in runs:
        if kind == "nmos":
            taps.append(("ptap", x))
            x += 1.1
        else:
            well = x
            taps.append(("ntap", x + 0.4))
            x += 1.4
        for row in rows:
            places[row[0]] = x
            x += 0.81 + 0.51 * (fingers(row[2]) - 1) + DEVICE_GAP
        x -= DEVICE_GAP
        if kind == "nmos":
            taps.append(("ptap", x + 0.6))
            x += 1.9
        else:
            taps.append(("ntap", x + 0.5))
            wells.append((well, x + 1.4))
            x += 2.2
    return places, taps, wells, x - 0.8


def levels(letter):
    """Top of the devices, and the tracks of controls and outer ring."""
    top = PLATE_TRACK + 0.7 + min(FINGER, max(row[2] for row in SWITCHES))
    gates = list(dict.fromkeys(row[4].format(x=letter) for row in SWITCHES if row[4] != "share"))
    control = {net: top + 1.2 + PITCH * at for at, net in enumerate(gates)}
    outer = {net: top + 1.2 + PITCH * (len(gates) + at) for at, net in enumerate(OUTER_RING)}
    return top, control, outer


def bank(pen, letter, right):
    load_source, bottom_source, share = PAIRS[letter][:3]
    places, taps, wells, width = bank_layout()
    left = right - width
    top, control, outer = levels(letter)
    track = {"top": PLATE_TRACK, "bottom": PLATE_TRACK - PITCH}
    track.update(INNER_RING)
    rename = {"load_source": load_source, "bottom_source": bottom_source}

    # devices, strips and gates
    strips = {"top": [], "bottom": []}
    spans = {net: [] for net in control}
    for name, kind, width, source, gate, drain in SWITCHES:
        x = left + places[name]
        count = fingers(width)
        height = width / count
        pen.device(kind, x, top - height, w=f"{width}u", l="0.13u", ng=str(count))
        for finger in range(count + 1):
            net = rename.get(source if finger % 2 == 0 else drain, source if finger % 2 == 0 else drain)
            offset = 0.15 + 0.51 * finger
            pen.box("metal1", x + offset - 0.13, track[net] - 0.145, x + offset + 0.13, top - height + 0.1)
            pen.square("via1", x + offset, track[net], 0.19)
            strips.get(net, []).append(x + offset)
        centre = x + 0.405
        for finger in range(count):
            pen.box("poly", centre + 0.51 * finger - 0.065, top, centre + 0.51 * finger + 0.065, top + 0.2)
        pen.box("poly", centre - 0.15, top + 0.18, centre + 0.51 * (count - 1) + 0.15, top + 0.48)
        pen.square("contact", centre, top + 0.33, 0.16)
        net = share if gate == "share" else gate.format(x=letter)
        level = control.get(net, outer.get(net))
        pen.box("metal1", centre - 0.13, top + 0.2, centre + 0.13, level + 0.145)
        pen.square("via1", centre, level, 0.19)
        if net in spans:
            spans[net].append(centre)

    # plate tracks
    for net, xs in strips.items():
        pen.line("metal2", min(xs), track[net], max(xs), track[net])

    # control tracks and their ports
    for net, xs in spans.items():
        pen.line("metal2", min(xs) - 0.1, control[net], max(xs) + 0.1, control[net])
        pen.label(net, min(xs), control[net])

    # taps and wells
    for kind, x in taps:
        centre = left + x + 0.25
        pen.box("activ", centre - 0.25, top - FINGER, centre + 0.25, top)
        contact_column(pen, centre, top - FINGER, top)
        net = "vss" if kind == "ptap" else "vdd"
        pen.box("metal1", centre - 0.13, top - FINGER + 0.02, centre + 0.13, outer[net] + 0.145)
        pen.square("via1", centre, outer[net], 0.19)
        if kind == "ptap":
            pen.box("psd", centre - 0.35, top - FINGER - 0.1, centre + 0.35, top + 0.1)
            pen.square("via1", centre, top + SHIELD, 0.19)

    # Metal2 at vss between the plate tracks and the controls. Without it the
    # top track couples more to the nearest control than to its antiphase twin.
    pen.line("metal2", left + taps[0][1] + 0.25, top + SHIELD, left + taps[-1][1] + 0.25, top + SHIELD)
    for start, end in wells:
        pen.box("nwell", left + start, top - FINGER - 0.31, left + end, top + 0.31)

    # plate tabs land between the wells, where no gate lies beside them
    gaps = [(taps[at][1] + 0.5 + taps[at + 1][1]) / 2 for at in range(len(taps) - 1)
            if taps[at][0] != taps[at + 1][0]]
    return [grid(left + gap) for gap in (gaps[0], gaps[-1])]


#------------------------------------------------------------------------------
# Frame of vss dummy capacitors
#------------------------------------------------------------------------------
def frame_side(pen, start, end, dummies):
    """One side along x, on Metal5 at vss, outward to higher y."""
    pen.box("metal5", start, FRAME[0], end, FRAME[1])
    for left, right in dummies:
        pen.device("cmim", left, DUMMY[0], w=f"{right - left:.3f}u", l=f"{DUMMY[1] - DUMMY[0]:.3f}u")
        pen.box("topmetal1", left + 0.305, DUMMY[1] - 1.5, right - 0.305, DUMMY[1] + 1.24)
        count = int((right - left - 1.5) / 2.0)
        for step in range(count):
            x = grid(left + 1.0 + step * (right - left - 2.0) / max(count - 1, 1))
            pen.square("topvia1", x, DUMMY[1] + 0.61, 0.42)


def frame(pen, x_top):
    inner = GAP + CAPACITOR
    first = -FRAME[0] + 1.0

    # bank side, open where the top tab crosses
    frame_side(pen, -FRAME[1], -FRAME_END, [(first, x_top - 3.0), (x_top + 3.0, -DUMMY_END)])

    # outer side, mirrored about the capacitor's centre
    across = GAP + inner
    frame_side(pen.moved(pya.DCplxTrans(1, 0, True, 0, across)), -FRAME[1], -FRAME_END, [(first, -DUMMY_END)])

    # outer end, a quarter turn from the bank side
    frame_side(pen.moved(pya.DCplxTrans(1, 90, False, 0, 0)), across - FRAME[1], FRAME[1],
               [(across - DUMMY[1], DUMMY[1])])

    # tie to the vss track
    _, _, outer = levels("a")
    pen.stack(-VSS_LINK, FRAME[1] - 0.3, 3, 5)
    pen.line("metal3", -VSS_LINK, FRAME[1] - 0.3, -VSS_LINK, outer["vss"])
    pen.stack(-VSS_LINK, outer["vss"], 2, 3)


#------------------------------------------------------------------------------
# Halving half at the channel's centre
#------------------------------------------------------------------------------
def halving_half(pen, letter):
    """Drawn in the frame of capacitor A, whose channel centre is y = 0."""
    share, halving_gate = PAIRS[letter][2:4]
    height, line = HALVES[share]
    _, _, outer = levels(letter)
    run = CHANNEL - RUN_TRACK
    local = pen.moved(pya.DCplxTrans(1, 0, True, -HALF_OFFSET, height))

    # device, its own plate to the west and the partner's line to the east
    local.device("pmos", -0.405, -1.0, w=f"{HALVING_HALF}u", l="0.13u", ng="1")
    local.box("nwell", -0.715, -1.31, 1.34, 2.44)
    for x, level, target in ((-0.255, 0.45, HALF_OFFSET - line), (0.255, -0.45, HALF_OFFSET + line)):
        local.box("metal1", x - 0.125, level - 0.145, x + 0.125, level + 0.145)
        local.square("via1", x, level, 0.19)
        local.line("metal2", x, level, target, level)
        local.stack(target, level, 2, 3)

    # gate and well tie
    local.box("poly", -0.065, 1.0, 0.065, 1.2)
    local.box("poly", -0.15, 1.18, 0.15, 1.48)
    local.square("contact", 0, 1.33, 0.16)
    local.box("metal1", -0.13, 1.2, 0.13, 1.56)
    local.stack(0, 1.38, 1, 3)
    local.box("activ", 0.3, 1.7, 1.1, 2.2)
    local.square("contact", 0.7, 1.95, 0.16)
    local.box("metal1", 0.57, 1.75, 0.83, 2.15)
    local.stack(0.7, 1.95, 1, 3)
    for x, level, net in ((-HALF_OFFSET, height - 1.38, halving_gate), (0.7 - HALF_OFFSET, height - 1.95, "vdd")):
        pen.line("metal3", x, level, x, CHANNEL - outer[net])
        pen.stack(x, CHANNEL - outer[net], 2, 3)

    # The upper pair's gate line crosses the lower pair's partner strip, so a
    # stub of its antiphase share line crosses that strip as well
    if height == max(level for level, _ in HALVES.values()):
        pen.line("metal3", -STUB, CHANNEL - outer[share], -STUB, STUB_END)
        pen.stack(-STUB, CHANNEL - outer[share], 2, 3)

    # vss between the halves' plate strips and the share tracks
    pen.line("metal2", -COLUMN, COLUMN_SHIELD, 0, COLUMN_SHIELD)
    pen.line("metal3", -COLUMN + 0.2, COLUMN_SHIELD, -COLUMN + 0.2, CHANNEL - outer["vss"])
    pen.stack(-COLUMN + 0.2, COLUMN_SHIELD, 2, 3)
    pen.stack(-COLUMN + 0.2, CHANNEL - outer["vss"], 2, 3)

    # own top plate's line, from its track down to the partner's half
    pen.line("metal3", -line, run, -line, -height - 0.45)


#------------------------------------------------------------------------------
# Quarter: one capacitor, its bank, tabs, frame and halving half
#------------------------------------------------------------------------------
def quarter(pen, letter):
    inner = GAP + CAPACITOR
    line = HALVES[PAIRS[letter][2]][1]

    # the bank is drawn above the capacitor and turned over into the channel
    native = pen.moved(pya.DCplxTrans(1, 0, True, 0, CHANNEL))

    # capacitor, its top plate on TopMetal1 and its bottom plate on Metal5
    native.device("cmim", -inner, GAP, w=f"{CAPACITOR}u", l=f"{CAPACITOR}u")

    # bank and the tabs that reach it across the frame
    x_top, x_bottom = bank(native, letter, -3.0)
    native.box("topmetal1", x_top - 0.82, inner - 2.0, x_top + 0.82, PLATE_TRACK - 0.6)
    native.top_via(x_top, PLATE_TRACK - 0.6)
    native.box("metal5", x_top - 0.31, PLATE_TRACK - 0.6, x_top + 0.31, PLATE_TRACK + 0.195)
    native.stack(x_top, PLATE_TRACK, 2, 5)
    native.box("metal5", x_bottom - 0.5, inner, x_bottom + 0.5, inner + 1.6)
    native.stack(x_bottom, inner + 1.0, 4, 5)
    native.line("metal4", x_bottom, inner + 1.0, x_bottom, PLATE_TRACK - PITCH)
    native.stack(x_bottom, PLATE_TRACK - PITCH, 2, 4)

    # top plate on Metal3 to its line at the channel's centre, clear of the
    # gates so that it couples to no control line
    native.top_via(x_top, RUN_TRACK)
    native.stack(x_top, RUN_TRACK, 3, 5)
    native.line("metal3", x_top, RUN_TRACK, -line, RUN_TRACK)

    frame(native, x_top)
    halving_half(pen, letter)


#------------------------------------------------------------------------------
# Tracks along the channel
#------------------------------------------------------------------------------
def tracks(pen):
    """One row of tracks across both banks, and links to the other row."""
    _, _, outer = levels("a")
    radius = dict(INNER_RING)
    radius.update(outer)
    native = pen.moved(pya.DCplxTrans(1, 0, True, 0, CHANNEL))

    # The track nearest the centre line takes the innermost link. The links
    # of the read nets keep RING_PITCH and stand LINK_GAP from the gate
    # lines' links: at 0.6 um share_pos_b coupled 1.3 fF into vg, whose kick
    # at the end of each auto-zero stayed on Cos.
    x, previous = -LINK, None
    for net in sorted(radius, key=radius.get, reverse=True):
        if previous in OUTER_RING:
            x -= PITCH if net in OUTER_RING else LINK_GAP
        elif previous is not None:
            x -= RING_PITCH
        previous = net
        native.line("metal2", x, radius[net], RING_END, radius[net])
        native.line("metal2", x, radius[net], x, 2 * CHANNEL - radius[net])
    return radius


#------------------------------------------------------------------------------
# Halver
#------------------------------------------------------------------------------
layout = pya.Layout()
layout.dbu = 0.001
halver = layout.create_cell("halver")
for letter, row in PAIRS.items():
    place = pya.DCplxTrans(1, 180 if row[4] else 0, row[4] != row[5], 0, 0)
    pen = Pen(layout, halver, place)
    quarter(pen, letter)
    if not row[4]:
        radius = tracks(pen)

pen = Pen(layout, halver)
for net, level in radius.items():
    pen.label(net, 30.0, CHANNEL - level)

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
