"""Generates doc/az_core_layout.png, the datasheet's plot of the drawn core, from the GDS that
layout/az_core.tcl writes: python layout/plot.py build/layout/az_core.gds doc/az_core_layout.png"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# drawn layers only: wells, diffusion, poly, metals and the MIM plate
shown = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20), (89, 44)}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(properties)
layout = view.cellview(0).layout()
top = layout.top_cell()
view.select_cell(top.cell_index(), 0)
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    node.visible = (node.source_layer, node.source_datatype) in shown
    iterator.next()
view.max_hier()
view.zoom_fit()

box = top.dbbox()
width = 1200
height = int(width * box.height() / box.width())
view.save_image(png, width, height)
if not os.path.isfile(png) or os.path.getsize(png) == 0:
    sys.exit(f"no image written to {png}")
print(f"{png}: {width} x {height} px, {os.path.getsize(png)} bytes")
