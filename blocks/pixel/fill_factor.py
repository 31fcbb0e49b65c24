#!/usr/bin/env python3
# Fill factor of the pixel group

import sys

import klayout.db as db

DIFFUSION = (65, 20)
DIODE_MARKER = (81, 23)

# Layers that shade the photodiode: local interconnect, every metal and the MiM plate
COVERS = [(67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20), (89, 44)]


def fail(message):
    print(f"fill_factor: {message}", file=sys.stderr)
    sys.exit(1)


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def measure(gds_path, pixels):
    layout = db.Layout()
    try:
        layout.read(gds_path)
    except RuntimeError as error:
        fail(f"cannot read {gds_path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{gds_path} has {len(tops)} top cells, expected one")
    top = tops[0]
    scale = layout.dbu ** 2

    # Photodiode: diffusion under the diode marker
    photodiode = region(layout, top, DIFFUSION) & region(layout, top, DIODE_MARKER)
    if photodiode.is_empty():
        fail(f"{gds_path} has no photodiode (diffusion under the diode marker)")
    covered = db.Region()
    for layer in COVERS:
        covered += region(layout, top, layer)
    uncovered = photodiode - covered

    # Pixel area from the cell's outline
    box = top.bbox()
    if box.empty():
        fail(f"top cell {top.name} is empty")
    pixel_area = box.width() * box.height() * scale / pixels
    return {
        "photodiode_um2": photodiode.area() * scale / pixels,
        "uncovered_um2": uncovered.area() * scale / pixels,
        "pixel_um2": pixel_area,
        "fill_pct": 100.0 * uncovered.area() * scale / pixels / pixel_area,
    }


# Check the arguments
if len(sys.argv) != 3:
    print("usage: fill_factor.py layout.gds pixels", file=sys.stderr)
    sys.exit(2)
try:
    count = int(sys.argv[2])
except ValueError:
    fail(f"pixel count '{sys.argv[2]}' is not a whole number")
if count < 1:
    fail(f"pixel count {count} is below one")

# Print the figures of one pixel
figures = measure(sys.argv[1], count)
for name, value in figures.items():
    print(f"{name} = {value:.4f}")
