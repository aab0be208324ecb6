#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# vco_core_png.py -- picture of the drawn core for the datasheet
# -----------------------------------------------------------------------------

# The PNG this writes (doc/vco_core_layout.png) is generated; rebuild it with
# make layout-png rather than editing it.

import os
import sys

import klayout.lay as lay

WIDTH = 900
HEIGHT = 1300
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 13), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20)}


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    view.load_layer_props(properties)
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: vco_core_png.py IN.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
