"""Mark the substrate under a placed digital block as its own, so that its ground stays apart from vssa.

The kit's LVS deck reads DigiSub (60/0) and Magic reads DigiBnd (16/0); both are drawn over the
block's instance, 1 um larger. Usage: digisub.py GDS CELL
"""

import sys

import klayout.db as db

MARKS = [(60, 0), (16, 0)]
MARGIN = 1.0


def mark(path, cell):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    boxes = [instance.bbox() for instance in top.each_inst() if instance.cell.name == cell]
    if len(boxes) != 1:
        sys.exit(f"{path}: {len(boxes)} instances of {cell} in {top.name}, expected one")
    region = db.Region(boxes[0]).sized(round(MARGIN / layout.dbu))
    for pair in MARKS:
        top.shapes(layout.layer(*pair)).insert(region)
    layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: digisub.py GDS CELL")
    mark(sys.argv[1], sys.argv[2])
