# ilistor column slice picture

import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "slice.gds")
PNG = os.path.join(ROOT, "doc", "slice_layout.png")
COLOURS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0)}
DETAIL = 3.0  # magnification of the lower part

if not os.path.exists(GDS):
    sys.exit(f"draw_png.py: {os.path.relpath(GDS, ROOT)} is missing, so run make layout first")

# lay the whole slice on its side, and enlarge its periphery below it
# The array starts at y = 0 with a dummy row, so the lower part holds the periphery and two cells.
layout = db.Layout()
layout.read(GDS)
whole = layout.cell("slice")
box = whole.dbbox()
picture = layout.create_cell("picture")
picture.insert(db.DCellInstArray(whole.cell_index(), db.DCplxTrans(1, 90, False, box.top, -box.left)))
lower = db.DBox(box.left, box.bottom, box.right, 12.0)
detail = layout.cell(layout.clip(whole.cell_index(), lower))
shift = -(box.width() + 2.0) - DETAIL * box.width()
picture.insert(db.DCellInstArray(detail.cell_index(), db.DCplxTrans(DETAIL, 90, False, DETAIL * lower.top, shift - DETAIL * box.left)))

# show the drawing layers in the kit's colours on white
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.show_layout(layout, False)
view.active_cellview().cell = picture
view.load_layer_props(COLOURS)
view.max_hier()
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
area = picture.dbbox().enlarged(1.0, 1.0)
width = 1600
height = int(width * area.height() / area.width())
view.save_image_with_options(PNG, width, height, 0, 0, 0, area, False)
print(f"draw_png.py: wrote {os.path.relpath(PNG, ROOT)}, {width} x {height} pixels, {os.path.getsize(PNG) // 1024} kB")
