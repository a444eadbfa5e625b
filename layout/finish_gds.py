"""Add the layers that Magic leaves out of a block's GDS: EXTBlock over rppd, and the isolbox marks.

Also writes CELL.wells beside the GDS, the points at which the extraction names the terminals
of each isolated p-well and the substrate.
"""

import sys
from pathlib import Path

import klayout.db as db

EXTBLOCK = (111, 0)
POLYRES = (128, 0)
PSD = (14, 0)
ACTIV = (1, 0)
NWELL = (31, 0)
NBULAY = (32, 0)
RECOG_DIODE = (99, 31)
TEXT = (63, 0)
METALS = {8: "m1", 10: "m2", 30: "m3", 50: "m4", 67: "m5", 126: "m6", 134: "m7"}


def layer(layout, pair):
    return layout.layer(*pair)


def flat(layout, top, pair):
    return db.Region(top.begin_shapes_rec(layer(layout, pair))).merged()


def substrate_label(layout, top):
    """Layer and place of the vssa label in the top cell, in um."""
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != 25 or info.layer not in METALS:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text() and shape.text.string == "vssa":
                return METALS[info.layer], shape.text.x * layout.dbu, shape.text.y * layout.dbu
    sys.exit("no vssa label on metal in the top cell")


def finish(path):
    path = Path(path)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    um = round(1 / layout.dbu)

    # in the resistor's own cell, since Magic reads a device only from layers of one cell
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(layer(layout, POLYRES)))
        if not bodies.is_empty():
            extblock = db.Region(cell.shapes(layer(layout, PSD))).interacting(bodies)
            cell.shapes(layer(layout, EXTBLOCK)).insert(extblock - db.Region(cell.shapes(layer(layout, EXTBLOCK))))

    # the deck knows an isolbox by a diode mark on its buried layer and a text;
    # the mark stays in a corner with no diffusion, where Magic would read it as a diode
    marks = flat(layout, top, RECOG_DIODE)
    taps = (flat(layout, top, ACTIV) & flat(layout, top, PSD)) - flat(layout, top, NWELL)
    lines = []
    for well in flat(layout, top, NBULAY).each():
        corner = well.bbox()
        inside = db.Region(well)
        if (marks & inside).is_empty():
            mark = db.Box(corner.left + 3 * um // 10, corner.bottom + 3 * um // 10, corner.left + 7 * um // 10, corner.bottom + 7 * um // 10)
            top.shapes(layer(layout, RECOG_DIODE)).insert(mark)
            top.shapes(layer(layout, TEXT)).insert(db.Text("isolbox", mark.center().x, mark.center().y))
        pieces = list((taps & inside).decompose_trapezoids_to_region().each())
        if not pieces:
            sys.exit(f"{path}: no p+ tap inside the isolated well at {corner}")
        point = pieces[0].bbox().center()
        lines.append("well {:.3f} {:.3f} {:.3f} {:.3f} {:.3f} {:.3f}".format(
            point.x / um, point.y / um, corner.left / um, corner.bottom / um, corner.width() / um, corner.height() / um))
    lines.append("substrate {} {:.3f} {:.3f}".format(*substrate_label(layout, top)))
    layout.write(str(path))
    path.with_suffix(".wells").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    finish(sys.argv[1])
