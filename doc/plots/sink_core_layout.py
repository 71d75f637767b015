#!/usr/bin/env python3
"""Draws the sink_core layout as a PNG (make layout; make layout-plot copies it for the datasheet)."""

import os
import sys

import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit("usage: sink_core_layout.py LAYOUT.gds PLOT.png")
GDS, PNG = sys.argv[1:]
PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech",
                          "sg13g2.lyp")

# Implants and markers hide the devices, so only wells, active, poly and metals are shown
SHOWN = {(31, 0), (1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0)}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(GDS, True)
view.load_layer_props(PROPERTIES)
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 1100, 700)
