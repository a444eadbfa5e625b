"""Add the layers that Magic leaves out of the core's GDS: EXTBlock over rppd, and the isolbox mark."""

import sys

import klayout.db as db

EXTBLOCK = (111, 0)
POLYRES = (128, 0)
PSD = (14, 0)
NBULAY = (32, 0)
RECOG_DIODE = (99, 31)
TEXT = (63, 0)


def layer(layout, pair):
    return layout.layer(*pair)


def finish(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    # in the resistor's own cell, since Magic reads a device only from layers of one cell
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(layer(layout, POLYRES)))
        if not bodies.is_empty():
            cell.shapes(layer(layout, EXTBLOCK)).insert(db.Region(cell.shapes(layer(layout, PSD))).interacting(bodies))

    flat = {pair: db.Region(top.begin_shapes_rec(layer(layout, pair))).merged() for pair in (NBULAY,)}

    # the deck knows an isolbox by a diode mark on its buried layer and a text;
    # the mark stays in a corner with no diffusion, where Magic would read it as a diode
    wells = list(flat[NBULAY].each())
    if len(wells) != 1:
        sys.exit(f"{path}: expected one isolated well, found {len(wells)}")
    corner = wells[0].bbox()
    um = round(1 / layout.dbu)
    mark = db.Box(corner.left + 3 * um // 10, corner.bottom + 3 * um // 10, corner.left + 7 * um // 10, corner.bottom + 7 * um // 10)
    top.shapes(layer(layout, RECOG_DIODE)).insert(mark)
    top.shapes(layer(layout, TEXT)).insert(db.Text("isolbox", mark.center().x, mark.center().y))
    layout.write(path)


if __name__ == "__main__":
    finish(sys.argv[1])
