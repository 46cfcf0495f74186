"""Draws a GDS written by `make layout` or by the decoder's flow as a PNG for the documents:
python3 layout/picture.py build/layout/CELL.gds doc/CELL_layout.png"""
import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(
    os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
)

if len(sys.argv) != 3:
    sys.exit("usage: python3 layout/picture.py GDS PNG")
gds, png = sys.argv[1:]
view = lay.LayoutView()
view.load_layout(gds, True)
if os.path.exists(LAYER_PROPERTIES):
    view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1200, 600)
print(f"{png}: drawn from {gds}")
