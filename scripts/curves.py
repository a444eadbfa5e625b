#!/usr/bin/env python3
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def read_columns(path, count):
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != count:
            raise ValueError("%s:%d: %d columns, expected %d" % (path, number, len(fields), count))
        rows.append(tuple(float(field) for field in fields))
    if not rows:
        raise ValueError("%s: no data" % path)
    return rows


def crossover(rows):
    """Frequency and phase where the loop gain magnitude falls through 1."""
    for (f0, m0, p0), (f1, m1, p1) in zip(rows, rows[1:]):
        if m0 >= 1 > m1:
            share = (m0 - 1) / (m0 - m1)
            return f0 + share * (f1 - f0), p0 + share * (p1 - p0)
    raise ValueError("loop gain never falls through 1")


def plot(runs, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for corner in CORNERS:
        rows = read_columns(runs / "spec/ac" / corner / "tz.data", 2)
        axes.semilogx([r[0] for r in rows], [r[1] / 1e3 for r in rows], label=corner)
    axes.axhspan(80, 125, color="green", alpha=0.08)
    axes.axvline(15e6, color="gray", linestyle=":")
    axes.set_xlim(1e5, 1e9)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("|Tz| (kOhm)")
    axes.set_title("transimpedance, in to out, core extracted")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "transimpedance.png")

    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    for corner in CORNERS:
        rows = read_columns(runs / "spec/loop" / corner / "loop.data", 3)
        frequency, margin = crossover(rows)
        label = "%s, %.0f deg at %.0f MHz" % (corner, 180 + margin, frequency / 1e6)
        magnitude.loglog([r[0] for r in rows], [r[1] for r in rows], label=label)
        phase.semilogx([r[0] for r in rows], [r[2] for r in rows])
    magnitude.axhline(1, color="gray", linestyle=":")
    magnitude.set_ylabel("|T|")
    magnitude.set_title("loop gain between fo and fb, normal mode, core extracted")
    magnitude.legend(fontsize=7)
    phase.axhline(-180 + 55, color="gray", linestyle=":")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axes in (magnitude, phase):
        axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "loop.png")


def main():
    runs = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/curves"
    plot(runs, ROOT / "doc/plots")


if __name__ == "__main__":
    sys.exit(main())
