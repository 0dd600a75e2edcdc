# ==============================================================================
# plot.py  PNG picture of a layout through KLayout
# ==============================================================================
# $PYTHON_EXE layout/plot.py GDS PNG

import os
import sys

import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit("usage: plot.py GDS PNG")
gds, png = sys.argv[1:]
if not os.path.isfile(gds):
    sys.exit(f"plot.py: no layout {gds}")

view = lay.LayoutView()
try:
    view.load_layout(gds, 0)
except RuntimeError as error:
    sys.exit(f"plot.py: cannot read {gds}: {error}")
if view.cellview(0).layout().top_cell() is None:
    sys.exit(f"plot.py: {gds} holds no cell")

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 1800)
if not os.path.isfile(png):
    sys.exit(f"plot.py: wrote no {png}")
