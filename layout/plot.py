"""Draws a small PNG of a block's GDS with the kit's layer colours, for the datasheet."""
import os
import sys

import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit("usage: plot.py CELL.gds CELL.png")
gds, png = sys.argv[1], sys.argv[2]
if not os.path.isfile(gds):
    sys.exit(f"plot: {gds} is missing, run make layout first")
layers = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
if not os.path.isfile(layers):
    sys.exit(f"plot: the kit's layer properties are missing at {layers}")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.save_image(png, 640, 640)
