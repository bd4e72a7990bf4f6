#!/usr/bin/env python3
"""Draws a GDS cell into a PNG with the PDK's layer colours, for the documentation."""
import os
import sys

import klayout.lay as lay

if len(sys.argv) != 3:
    raise SystemExit("usage: plot_layout.py CELL.gds OUT.png")
source, target = sys.argv[1:]
if not os.path.exists(source):
    raise SystemExit(f"plot_layout: {source} is missing; run make layout first")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(source, True)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(target, 720, 800)
