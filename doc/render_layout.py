import sys

import klayout.db as db
import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit("usage: render_layout.py LAYOUT.gds PICTURE.png")
layout, picture = sys.argv[1], sys.argv[2]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(layout, 0)
view.max_hier()
view.add_missing_layers()

# the implants and wells hide the wiring, so only their outlines are drawn
outlined = {(64, 20), (93, 44), (94, 20), (95, 20), (125, 44), (81, 60), (75, 20)}
properties = view.begin_layers()
while not properties.at_end():
    current = properties.current()
    key = (current.source_layer, current.source_datatype)
    current.dither_pattern = 1 if key in outlined else 5
    properties.next()

box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
height = 1600
width = max(400, round(height * box.width() / box.height()))
view.zoom_box(box)
view.save_image(picture, width, height)
