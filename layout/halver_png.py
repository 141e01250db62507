#==============================================================================
# halver_png.py: small picture of the halver layout
#==============================================================================

import os

import pya

SOURCE = globals().get("source", "build/gds/halver.gds")
OUTPUT = globals().get("output", "doc/halver_layout.png")
SIZE   = int(globals().get("size", "560"))
WINDOW = globals().get("window", "")

view = pya.LayoutView()
view.load_layout(SOURCE)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# A window of x1,y1,x2,y2 in um shows a detail instead of the whole cell
if WINDOW:
    view.zoom_box(pya.DBox(*map(float, WINDOW.split(","))))
else:
    view.zoom_fit()
view.save_image(OUTPUT, SIZE, SIZE)
