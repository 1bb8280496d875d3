"""Renders the drawn column (build/layout/column.gds) to doc/column_layout.png, turned on its side."""
import argparse

import klayout.db as db
import klayout.lay as lay

# GDS layer: (name, colour), drawn bottom to top
LAYERS = [
    ((31, 0), "NWell", "#e8e0a0"),
    ((1, 0), "Activ", "#30b060"),
    ((5, 0), "GatPoly", "#d02020"),
    ((8, 0), "Metal1", "#2050ff"),
    ((10, 0), "Metal2", "#c030c0"),
    ((30, 0), "Metal3", "#00a0a0"),
    ((50, 0), "Metal4", "#ff8000"),
    ((67, 0), "Metal5", "#808080"),
    ((36, 0), "MIM", "#804000"),
    ((126, 0), "TopMetal1", "#606000"),
]

parser = argparse.ArgumentParser()
parser.add_argument("--gds", default="build/layout/column.gds")
parser.add_argument("--out", default="doc/column_layout.png")
parser.add_argument("--width", type=int, default=1600)
arguments = parser.parse_args()

layout = db.Layout()
layout.read(arguments.gds)
column = layout.top_cell()
turned = layout.create_cell("column_turned")
turned.insert(db.CellInstArray(column.cell_index(), db.Trans(db.Trans.R90, 0, 0)))

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.show_layout(layout, False)
view.active_cellview().cell = turned
view.max_hier()

for (number, datatype), name, colour in LAYERS:
    properties = lay.LayerPropertiesNode()
    properties.source = f"{number}/{datatype}@1"
    properties.name = name
    properties.fill_color = int(colour[1:], 16)
    properties.frame_color = int(colour[1:], 16)
    properties.dither_pattern = 1 if name in ("NWell", "Metal5", "TopMetal1") else 0
    properties.transparent = True
    view.insert_layer(view.end_layers(), properties)

box = turned.dbbox().enlarged(0.5, 0.5)
view.zoom_box(box)
height = max(60, int(arguments.width * box.height() / box.width()))
view.save_image(arguments.out, arguments.width, height)
