"""Render a GDS to a PNG with the kit's layer colours.

Usage: $PYTHON_EXE layout/plot_layout.py IN.gds OUT.png TITLE
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
# drawing layers shown; markers and text layers hidden
SHOWN = {(1, 0), (5, 0), (14, 0), (128, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0),
         (49, 0), (50, 0), (33, 0)}

gds, png, title = sys.argv[1:4]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-font", "0")
view.set_config("default-text-size", "1")
view.load_layout(gds, True)
view.load_layer_props(LYP)
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    layers.next()

# title as a text on a scratch layer above the cell, in memory only
layout = view.cellview(0).layout()
cell = view.cellview(0).cell
box = cell.bbox()
scratch = layout.layer(1000, 0)
cell.shapes(scratch).insert(db.Text(title, db.Trans(box.left, box.top + 2000)))
props = lay.LayerPropertiesNode()
props.source = "1000/0"
props.frame_color = props.fill_color = 0x000000
view.insert_layer(view.end_layers(), props)

view.max_hier()
view.zoom_box(db.DBox(box.left / 1000 - 1, box.bottom / 1000 - 1, box.right / 1000 + 1, box.top / 1000 + 4))
view.save_image_with_options(png, 1400, 1000, 0, 0, 0.0, db.DBox(), False)
