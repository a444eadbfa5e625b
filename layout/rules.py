"""Three layout rules of the kit, read for every part of a drawn cell.

    python3 layout/rules.py CELL.gds ...

The kit's KLayout deck checks the wide-line spacings between the metal and the
wide parts of the metal as two layers, and LU.b on whole active areas. A gap
between two arms of one joined shape, and the far end of a long active whose
other end lies near a tie, pass it. This script reads the same rules for each part:

  M1.e, Mn.e   space beside a line wider than 0.3 um (Metal1) or 0.39 um (Metal2
               to Metal5), over a parallel run of more than 1.0 um
  M1.f, Mn.f   space beside a line wider than 10 um, over a run of more than 10 um
  LU.b         every part of N+ active in the p-well within 20 um of a p-well tie

The figures come from the kit's rule file, the one that its deck reads. Each find
is printed with its centre; the exit status is 1 when there is any, or when a
cell or the rule file can't be read.
"""

import json
import os
import sys

import klayout.db as db

RULES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout",
                     "python", "sg13g2_pycell_lib", "sg13g2_tech_mod.json")

METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0)}
ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK, DIGISUB = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21), (60, 0)


def load_rules(path=RULES):
    with open(path) as handle:
        return json.load(handle)["drc_rules"]


class Cell:
    def __init__(self, layout, top):
        self.layout, self.top = layout, top

    def um(self, value):
        return int(round(value / self.layout.dbu))

    def region(self, layer):
        found = db.Region(self.top.begin_shapes_rec(self.layout.layer(*layer)))
        found.merge()
        return found

    def centre(self, box):
        return ((box.left + box.right) / 2 * self.layout.dbu, (box.bottom + box.top) / 2 * self.layout.dbu)


def wide_space(cell, metal, space, width, run):
    """Edge pairs closer than space, one edge on a part wider than width, facing over more than run."""
    wide = metal.sized(-cell.um(width / 2)).sized(cell.um(width / 2))
    wide_edges = wide.edges() & metal.edges()
    pairs = wide_edges.separation_check(metal.edges(), cell.um(space), False, db.Metrics.Projection,
                                        None, cell.um(run) + 1, None)
    found = {}
    for pair in pairs.each():
        found[pair.normalized().bbox().to_s()] = cell.centre(pair.bbox())
    return sorted(found.values())


def untied(cell, reach):
    """Parts of N+ active in the p-well farther than reach from a p-well tie."""
    activ, nwell = cell.region(ACTIV), cell.region(NWELL)
    digisub = cell.region(DIGISUB)
    pwell = db.Region(cell.top.bbox()) - cell.region(PWELL_BLOCK) - nwell - (digisub - digisub.sized(-1))
    nactive = (activ - (cell.region(PSD) + cell.region(NSD_BLOCK))) & pwell
    tie = (activ & cell.region(PSD)) & pwell
    grown, step = tie, 0.5
    for _ in range(int(round(reach / step))):
        grown = grown.sized(cell.um(step), cell.um(step), 1)
    return sorted(cell.centre(part.bbox()) for part in (nactive - grown).each())


def check(path, rules):
    layout = db.Layout()
    layout.read(path)
    cell = Cell(layout, layout.top_cell())
    finds = []
    for name, layer in METALS.items():
        metal = cell.region(layer)
        key = "M1" if name == "Metal1" else "Mn"
        level = name[-1]
        for rule in "ef":
            value = rules[f"{key}_{rule}"]
            at = wide_space(cell, metal, value, rules[f"{key}_{rule}_w"], rules[f"{key}_{rule}_cr"])
            if at:
                finds.append((f"M{level}.{rule}", value, at))
    at = untied(cell, rules["LU_b"])
    if at:
        finds.append(("LU.b", rules["LU_b"], at))
    return cell.top.name, finds


def main(paths):
    if not paths:
        print("rules: no cell given")
        return 1
    rules = load_rules()
    status = 0
    for path in paths:
        name, finds = check(path, rules)
        for rule, value, at in finds:
            where = ", ".join(f"({x:.3f}, {y:.3f})" for x, y in at[:4])
            more = f" and {len(at) - 4} more" if len(at) > 4 else ""
            print(f"rules: {name} {rule} ({value} um): {len(at)} at {where}{more}")
            status = 1
        if not finds:
            print(f"rules: {name}: none of M1.e to M5.e, M1.f to M5.f and LU.b")
    return status


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except Exception as error:  # an unread cell or rule file is a failure, never a pass
        print(f"rules: cannot run: {error}")
        sys.exit(1)
