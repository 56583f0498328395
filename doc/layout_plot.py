# ----------------------------------------------------------------------------
# layout_plot.py    picture of the drawn core for the datasheet
# ----------------------------------------------------------------------------
#
# Generator of doc/layout.png from the GDS that make layout writes:
#
#   klayout -zz -r doc/layout_plot.py -rd gds=build/layout/mixgm.gds
#
# A missing GDS stops it with a message and exit status 1.

import os
import sys

import pya

gds = globals().get("gds", "build/layout/mixgm.gds")
if not os.path.isfile(gds):
    print(f"layout_plot: {gds}: no such file", file=sys.stderr)
    sys.exit(1)

# layers drawn, bottom up: (layer, datatype, colour)
LAYERS = [
    (64, 20, 0xd0d0ff),   # nwell
    (65, 20, 0x40a040),   # diffusion
    (65, 44, 0x90c090),   # tap
    (66, 20, 0xe03030),   # poly
    (67, 20, 0xa070d0),   # local interconnect
    (68, 20, 0x3070e0),   # metal 1
    (69, 20, 0xe0a020),   # metal 2
]

view = pya.LayoutView()
view.load_layout(gds, True)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.clear_layers()
for layer, datatype, colour in LAYERS:
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 0
    node.transparent = True
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.zoom_fit()
view.save_image(os.path.join(os.path.dirname(os.path.abspath(__file__)), "layout.png"), 500, 1100)
