#!/usr/bin/env python3
import math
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


def window(rows, start, stop):
    """Rows with start <= time <= stop, and the time shifted to start."""
    kept = [(r[0] - start, r[1]) for r in rows if start <= r[0] <= stop]
    if not kept:
        raise ValueError("no samples between %g and %g" % (start, stop))
    return kept


def plot_transients(runs, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for corner in CORNERS:
        rows = read_columns(runs / "spec/noise" / corner / "noise.data", 3)
        axes.semilogx([r[0] for r in rows], [r[1] * 1e12 for r in rows], label=corner)
    axes.axhline(0.6, color="gray", linestyle=":")
    axes.axvline(5e6, color="gray", linestyle=":")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input current noise (pA/rtHz)")
    axes.set_title("input-referred noise, .noise, core extracted")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "noise.png")

    # the step rises at 7.5 us, after a 200 ns baseline
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for corner in CORNERS:
        rows = window(read_columns(runs / "spec/inject" / corner / "pulse.data", 2), 7.3e-6, 7.8e-6)
        base = [v for t, v in rows if t < 200e-9]
        level = sum(base) / len(base)
        axes.plot([(t - 200e-9) * 1e9 for t, v in rows], [(v - level) * 1e3 for t, v in rows], label=corner)
    axes.set_xlabel("time after the step (ns)")
    axes.set_ylabel("tbus against its baseline (mV)")
    axes.set_title("injected pulse on tbus, core extracted")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "injection.png")

    # vdda ramps over the first microsecond, pd is held from 10 us to 14 us
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for corner in CORNERS:
        rows = read_columns(runs / "spec/startup" / corner / "startup.data", 2)
        axes.plot([r[0] * 1e6 for r in rows], [r[1] for r in rows], label=corner)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("out (V)")
    axes.set_title("start-up and power-down release, core extracted")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "startup.png")

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for corner in CORNERS:
        rows = read_columns(runs / "spec/psrr" / corner / "psrr.data", 2)
        axes.semilogx([r[0] for r in rows], [-20 * math.log10(r[1]) for r in rows], label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("rejection, vdda to out (dB)")
    axes.set_title("supply rejection, core extracted")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "psrr.png")


def main():
    runs = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/curves"
    plot(runs, ROOT / "doc/plots")
    plot_transients(runs, ROOT / "doc/plots")


if __name__ == "__main__":
    sys.exit(main())
