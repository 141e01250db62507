#==============================================================================
# opamp_png.py: small picture of the op-amp layout
#==============================================================================

import os

import pya

SOURCE = globals().get("source", "build/gds/opamp.gds")
OUTPUT = globals().get("output", "doc/opamp_layout.png")
WIDTH  = int(globals().get("width", "480"))

properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(SOURCE)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

box = view.box()
height = int(WIDTH * box.height() / box.width())
view.save_image(OUTPUT, WIDTH, height)
