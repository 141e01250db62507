#==============================================================================
# rules.py: latch-up and wide-metal spacing counts of drawn cells
#==============================================================================

import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

LAYER_FILE    = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
TIE_REACH     = 20.0
CIRCLE_POINTS = 64

# rule       layer        width   run     space
WIDE_RULES = [
    ("M1.e",   "Metal1",     0.30,   1.0,   0.22),
    ("M1.f",   "Metal1",    10.00,  10.0,   0.60),
    ("M2.e",   "Metal2",     0.39,   1.0,   0.24),
    ("M2.f",   "Metal2",    10.00,  10.0,   0.60),
    ("M3.e",   "Metal3",     0.39,   1.0,   0.24),
    ("M3.f",   "Metal3",    10.00,  10.0,   0.60),
    ("M4.e",   "Metal4",     0.39,   1.0,   0.24),
    ("M4.f",   "Metal4",    10.00,  10.0,   0.60),
    ("M5.e",   "Metal5",     0.39,   1.0,   0.24),
    ("M5.f",   "Metal5",    10.00,  10.0,   0.60),
    ("TM2.bR", "TopMetal2",  5.00,  50.0,   5.00),
]

LAYER_NAMES = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block",
               "Cont.drawing", "Metal1.drawing", "IND.drawing"]
LAYER_NAMES += sorted({f"{layer}.drawing" for _, layer, _, _, _ in WIDE_RULES} - set(LAYER_NAMES))


class RuleError(Exception):
    pass


#------------------------------------------------------------------------------
# Layer map and GDS
#------------------------------------------------------------------------------

def read_layer_map(path):
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"cannot read the layer map {path}: {error}")
    found = {}
    for properties in root.iter("properties"):
        name   = properties.findtext("name")
        source = properties.findtext("source")
        if name in LAYER_NAMES and source:
            layer, datatype = source.split("@")[0].split("/")
            found[name] = (int(layer), int(datatype))
    missing = [name for name in LAYER_NAMES if name not in found]
    if missing:
        raise RuleError(f"the layer map {path} lacks {' '.join(missing)}")
    return found


def read_top_cell(path):
    if not os.path.isfile(path):
        raise RuleError(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def flat_region(layout, cell, layer_map, name):
    index = layout.find_layer(*layer_map[name])
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


#------------------------------------------------------------------------------
# LU.b
#------------------------------------------------------------------------------

def disc(radius):
    # Vertices lie on the circle, so the reach never exceeds the radius
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * step / CIRCLE_POINTS)),
                                round(radius * math.sin(2 * math.pi * step / CIRCLE_POINTS)))
                       for step in range(CIRCLE_POINTS)])


def latchup_b(layout, cell, layer_map):
    def region(name):
        return flat_region(layout, cell, layer_map, name)

    activ  = region("Activ.drawing")
    psd    = region("pSD.drawing")
    well   = region("NWell.drawing") + region("PWell.block")
    nplus  = activ - psd - region("nSD.block") - well
    pplus  = (activ & psd) - well

    contacts = region("Cont.drawing").interacting(region("Metal1.drawing"))
    ties     = pplus.interacting(contacts)
    reach    = ties.minkowski_sum(disc(TIE_REACH / layout.dbu)) + ties

    far = nplus - reach
    far.merge()
    return far.count()


#------------------------------------------------------------------------------
# Wide-metal spacing
#------------------------------------------------------------------------------

def wide_spacing(layout, cell, layer_map, layer, width, run, space):
    metal = flat_region(layout, cell, layer_map, f"{layer}.drawing")
    if layer == "TopMetal2":
        metal -= flat_region(layout, cell, layer_map, "IND.drawing")
    half = round(width / layout.dbu / 2)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return 0

    run_dbu   = round(run / layout.dbu)
    close     = metal.space_check(round(space / layout.dbu), False, db.Region.Projection,
                                  None, run_dbu + 1, None)
    wide_edges = wide.edges() & metal.edges()

    # Only the length of a facing edge that bounds a wide part counts as run
    count = 0
    for pair in close.each():
        beside = max((db.Edges([edge]) & wide_edges).length() for edge in (pair.first, pair.second))
        if beside > run_dbu:
            count += 1
    return count


#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------

def check(path, layer_map):
    layout, cell = read_top_cell(path)
    counts = {"LU.b": latchup_b(layout, cell, layer_map)}
    for rule, layer, width, run, space in WIDE_RULES:
        counts[rule] = wide_spacing(layout, cell, layer_map, layer, width, run, space)
    return counts


def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing counts")
    parser.add_argument("gds", nargs="*")
    parser.add_argument("--layers", help="KLayout layer properties of the kit")
    arguments = parser.parse_args()

    try:
        if not arguments.gds:
            raise RuleError("no GDS to check")
        layer_file = arguments.layers
        if layer_file is None:
            if not os.environ.get("PDK_ROOT"):
                raise RuleError("PDK_ROOT is not set")
            layer_file = os.path.join(os.environ["PDK_ROOT"], LAYER_FILE)
        layer_map = read_layer_map(layer_file)
        results = [(path, check(path, layer_map)) for path in arguments.gds]
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    for path, counts in results:
        wide = sum(count for rule, count in counts.items() if rule != "LU.b")
        details = " ".join(f"{rule} {count}" for rule, count in counts.items())
        print(f"checked {path}: {details}")
        print(f"latchup_b = {counts['LU.b']}")
        print(f"wide_metal_space = {wide}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
