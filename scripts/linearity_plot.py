#!/usr/bin/env python3
import argparse
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
FLOOR_DB = -120.0


def read_rows(path):
    rows = []
    lines = [line for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines or lines[0] != "corner,out_vpp_target,tone_mhz,thd_db,out_vpp":
        raise ValueError("%s: not a linearity table" % path)
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        if len(fields) != 5 or fields[0] not in CORNERS:
            raise ValueError("%s: line %d: %s" % (path, number, line))
        rows.append((fields[0], float(fields[1]), float(fields[2]), float(fields[3])))
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--csv", type=Path, default=ROOT / "doc/linearity.csv")
    parser.add_argument("--png", type=Path, default=ROOT / "doc/plots/linearity.png")
    parser.add_argument("--tone", type=float, default=3.0, help="MHz, for THD against amplitude")
    parser.add_argument("--vpp", type=float, default=1.8, help="output amplitude, for THD against frequency")
    arguments = parser.parse_args()
    rows = read_rows(arguments.csv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (amplitude, tone) = plt.subplots(1, 2, figsize=(9, 3.6), dpi=100, sharey=True)
    for corner in CORNERS:
        line = sorted((r[1], max(r[3], FLOOR_DB)) for r in rows if r[0] == corner and r[2] == arguments.tone)
        if not line:
            raise ValueError("no %g MHz points at %s" % (arguments.tone, corner))
        amplitude.plot([p[0] for p in line], [p[1] for p in line], marker=".", label=corner)
        line = sorted((r[2], max(r[3], FLOOR_DB)) for r in rows if r[0] == corner and r[1] == arguments.vpp)
        if not line:
            raise ValueError("no %g Vpp points at %s" % (arguments.vpp, corner))
        tone.semilogx([p[0] for p in line], [p[1] for p in line], marker=".", label=corner)
    for axes in (amplitude, tone):
        axes.axhline(-40, color="gray", linestyle=":")
        axes.grid(True, which="both", alpha=0.3)
    amplitude.set_xlabel("output (Vpp) at %g MHz" % arguments.tone)
    amplitude.set_ylabel("THD (dB), floored at %.0f" % FLOOR_DB)
    tone.set_xlabel("tone (MHz) at %g Vpp" % arguments.vpp)
    amplitude.legend(fontsize=8)
    figure.suptitle("model THD, noise off, parameters from the model bench")
    figure.tight_layout()
    arguments.png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.png)


if __name__ == "__main__":
    main()
