"""Wire capacitance of the tile's 40 control lines, from the capacitors of an extracted netlist.

Each line's figure is the sum of every capacitor with one end on it, coupling included, so it is
the load that the controller's output buffer sees apart from the shifter's gate.
Usage: line_load.py NETLIST (default $SIGNOFF_NETLIST); prints line_cap_max_ff and the line.
"""

import os
import re
import sys
from pathlib import Path

LINE = re.compile(r"(?:^|[./])((?:pd|oe|te|inj|step)[0-7])$")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}
LINES = 40


def value(word):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnuma]?)f?", word.lower())
    if not match:
        raise ValueError(f"unreadable capacitance {word!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def loads(text):
    """Capacitance in F on each control line, keyed by its name (pd0 to step7)."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "Cc" or len(words) < 4:
            continue
        farads = value(words[3])
        for node in words[1:3]:
            match = LINE.search(node)
            if match:
                found[match.group(1)] = found.get(match.group(1), 0.0) + farads
    return found


def main(arguments):
    path = arguments[0] if arguments else os.environ.get("SIGNOFF_NETLIST", "")
    if not path or not Path(path).is_file():
        sys.exit(f"line_load: no netlist at {path!r}")
    found = loads(Path(path).read_text())
    if len(found) != LINES:
        sys.exit(f"line_load: {len(found)} control lines carry capacitors in {path}, expected {LINES}")
    worst = max(sorted(found), key=found.get)
    print(f"line_load: longest line {worst}")
    print(f"line_cap_max_ff = {found[worst] * 1e15:.1f}")


if __name__ == "__main__":
    main(sys.argv[1:])
