#!/usr/bin/env python3
# Layout picture for a datasheet

import glob
import os
import sys

import klayout.db as db
import klayout.lay as lay

LONG_SIDE = 1600
BACKGROUND = "#000000"


def fail(message):
    print(f"layout_picture: {message}", file=sys.stderr)
    sys.exit(1)


# Check the arguments
if len(sys.argv) != 3:
    print("usage: layout_picture.py layout.gds picture.png", file=sys.stderr)
    sys.exit(2)
gds_path, png_path = sys.argv[1], sys.argv[2]
if not os.path.isfile(gds_path):
    fail(f"no layout at {gds_path}")

# Read the layout
print(f"layout_picture: reading {gds_path}")
layout = db.Layout()
try:
    layout.read(gds_path)
except RuntimeError as error:
    fail(f"cannot read {gds_path}: {error}")
top_cells = layout.top_cells()
if not top_cells:
    fail(f"{gds_path} has no top cell")
if len(top_cells) > 1:
    names = ", ".join(cell.name for cell in top_cells)
    fail(f"{gds_path} has {len(top_cells)} top cells ({names}), expected one")
top = top_cells[0]
box = top.dbbox()
if box.empty():
    fail(f"top cell {top.name} is empty")
print(f"layout_picture: top cell {top.name}, {box.width():.1f} x {box.height():.1f} um")

# Turn a tall block on its side so it fills a page width, bottom to the left.
# Rotate the cell itself, because with a global transformation the batch view
# ignores the target box and draws the block small in the middle.
if box.height() > box.width():
    top.transform(db.Trans.R270)
    box = top.dbbox()

# Show the whole hierarchy without a display
view = lay.LayoutView()
view.set_config("background-color", BACKGROUND)
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.show_layout(layout, False)
view.max_hier()

# Load the SKY130 colours
klayout_tech = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout")
properties = sorted(glob.glob(os.path.join(klayout_tech, "**", "*.lyp"), recursive=True))
if properties:
    print(f"layout_picture: layer properties {properties[0]}")
    view.load_layer_props(properties[0], 0, True)
else:
    print(f"layout_picture: no .lyp under {klayout_tech}, using KLayout's default colours")

# Size the picture to the block with a small margin
margin = 0.01 * max(box.width(), box.height())
frame = box.enlarged(margin, margin)
scale = LONG_SIDE / max(frame.width(), frame.height())
width_px = round(frame.width() * scale)
height_px = round(frame.height() * scale)

# Write the picture
try:
    view.save_image_with_options(png_path, width_px, height_px, 0, 2, 0, frame, False)
except RuntimeError as error:
    fail(f"cannot write {png_path}: {error}")
if not os.path.isfile(png_path) or os.path.getsize(png_path) == 0:
    fail(f"cannot write {png_path}")
picture = lay.PixelBuffer.read_png(png_path)
size_kb = os.path.getsize(png_path) // 1024
print(f"layout_picture: wrote {png_path} ({picture.width()} x {picture.height()} px, {size_kb} kB)")
