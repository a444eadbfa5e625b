"""LVS of a drawn block by the kit's KLayout deck, which extracts the isolbox.

signoff's LVS cannot read an isolbox in the schematic, so this run stands in for it on the blocks
that hold one. Usage: deck_lvs.py [CELL SCHEMATIC...], the core by default.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LAYOUT = Path(os.environ.get("LAYOUT_DIR", ROOT / "build/layout")).resolve()
CORE = ["ruftia_core", "spice/ruftia_core.spice", "build/spice/ruftia_amp.spice", "build/spice/ruftia_follower.spice",
        "build/spice/ruftia_feedback.spice"]
DECK = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/lvs/sg13g2.lvs"


LETTERS = {"sg13_hv_nmos": "M", "sg13_hv_pmos": "M", "sg13_lv_nmos": "M", "sg13_lv_pmos": "M",
           "rppd": "R", "rhigh": "R", "cap_cmim": "C", "isolbox": "D"}


def element(line):
    """A kit device called as a subcircuit, written with its element letter."""
    words = line.split()
    models = [word for word in words[1:] if "=" not in word]
    letter = LETTERS.get(models[-1]) if models else None
    if not line.startswith("X") or letter is None:
        return line
    name = words[0][1:]
    return (name if name[:1] == letter else letter + name) + line[len(words[0]):]


def deck_netlist(texts):
    """The schematic as the deck reads it: kit devices by element letter, not as subcircuit calls."""
    text = "\n".join(element(line) for line in "\n".join(texts).splitlines())
    # The deck joins nBuLay to no NWell, so the isolbox's well pin is left on a net of its own here.
    # The netlist that the pex check compares holds the whole isolbox, well pin on vdda included.
    return re.sub(r"(?m)^(DW \S+) \S+ (\S+ isolbox)", r"\1 isolbox_well \2", text)


def top_labels_only(source, target):
    """A copy of the GDS whose only labels are the top cell's: in flat mode the deck joins nets that
    share a label, and a placed block's pin labels (a shifter's a, the core's vb_p) are other nets
    of the level above. The isolbox texts stay, since the deck finds the isolated wells by them."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    for cell in layout.each_cell():
        if cell.cell_index() == top.cell_index():
            continue
        for index in layout.layer_indexes():
            shapes = cell.shapes(index)
            texts = [shape for shape in shapes.each() if shape.is_text() and shape.text.string != "isolbox"]
            for shape in texts:
                shapes.erase(shape)
    layout.write(str(target))


def main(arguments):
    cell, *schematics = arguments or CORE
    work = LAYOUT / "deck_lvs" / cell
    work.mkdir(parents=True, exist_ok=True)
    texts = [(ROOT / name).read_text() for name in schematics]
    netlist = work / f"{cell}.cdl"
    netlist.write_text(f"* {cell} for the kit's LVS deck\n" + deck_netlist(texts))
    gds = work / f"{cell}.gds"
    top_labels_only(LAYOUT / f"{cell}.gds", gds)
    settings = {"input": gds, "topcell": cell, "schematic": netlist, "report": work / f"{cell}.lvsdb",
                "target_netlist": work / "layout.cir", "log": work / "deck.log", "run_mode": "flat", "thr": 1}
    command = ["klayout", "-b", "-r", str(DECK)] + [word for key, value in settings.items() for word in ("-rd", f"{key}={value}")]
    done = subprocess.run(command, capture_output=True, text=True)
    (work / "run.log").write_text(done.stdout + done.stderr)
    if "LVS Total Run time" not in done.stdout:
        print(f"{cell}: the kit's LVS deck stopped early; see {work / 'run.log'}")
        return 1
    if "Congratulations! Netlists match." not in done.stdout:
        print(f"{cell}: no match by the kit's LVS deck; see {work / f'{cell}.lvsdb'}")
        return 1
    print(f"{cell}: layout and schematic match by the kit's LVS deck")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
