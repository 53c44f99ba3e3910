"""Render a GDS to a PNG for the README, headless through KLayout's Python module.

Usage: $PYTHON_EXE scripts/layout_png.py build/layout/integrator.gds doc/integrator_layout.png [width]
"""
import sys

import klayout.db as db
import klayout.lay as lay

source, target = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1600

view = lay.LayoutView()
view.load_layout(source)
view.max_hier()
box = view.cellview(0).layout().top_cell().dbbox()
height = max(120, int(width * box.height() / box.width()) + 40)

# Implants, wells and markers cover the devices in the picture, so only wiring, poly,
# active and the MIM stay visible.
shown = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0), (31, 0)}
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in shown

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_box(box.enlarged(db.DVector(2.0, 2.0)))
view.save_image(target, width, height)
