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


def window(rows, start, stop):
    """Rows with start <= time <= stop, and the time shifted to start."""
    kept = [(r[0] - start, r[1]) for r in rows if start <= r[0] <= stop]
    if not kept:
        raise ValueError("no samples between %g and %g" % (start, stop))
    return kept


def corner_figure(path, title, xlabel, ylabel, curves, log_x=True, marks=()):
    """One line for each corner from curves(corner) -> (x, y), saved as path."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for corner in CORNERS:
        x, y = curves(corner)
        axes.plot(x, y, label=corner)
    if log_x:
        axes.set_xscale("log")
    for mark in marks:
        mark(axes)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def columns(rows, scale_x=1.0, scale_y=1.0, offset_x=0.0, offset_y=0.0):
    return ([(r[0] + offset_x) * scale_x for r in rows], [(r[1] + offset_y) * scale_y for r in rows])


def pulse(path):
    """tbus from 200 ns before the step at 7.5 us to 300 ns after, against its mean before."""
    rows = window(read_columns(path, 2), 7.3e-6, 7.8e-6)
    base = [v for t, v in rows if t < 200e-9]
    return columns(rows, 1e9, 1e3, -200e-9, -sum(base) / len(base))


def rejection(rows):
    return [r[0] for r in rows], [-20 * math.log10(r[1]) for r in rows]


def plot(runs, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corner_figure(
        out / "transimpedance.png", "transimpedance, in to out, channel and bias extracted",
        "frequency (Hz)", "|Tz| (kOhm)",
        lambda corner: columns(read_columns(runs / "spec/ac" / corner / "tz.data", 2), scale_y=1e-3),
        marks=[lambda axes: axes.axhspan(80, 125, color="green", alpha=0.08),
               lambda axes: axes.axvline(15e6, color="gray", linestyle=":"),
               lambda axes: axes.set_xlim(1e5, 1e9)])

    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    for corner in CORNERS:
        rows = read_columns(runs / "spec/loop" / corner / "loop.data", 3)
        frequency, margin = crossover(rows)
        label = "%s, %.0f deg at %.0f MHz" % (corner, 180 + margin, frequency / 1e6)
        magnitude.loglog([r[0] for r in rows], [r[1] for r in rows], label=label)
        phase.semilogx([r[0] for r in rows], [r[2] for r in rows])
    magnitude.axhline(1, color="gray", linestyle=":")
    magnitude.set_ylabel("|T|")
    magnitude.set_title("loop gain between fo and fb, normal mode, channel and bias extracted")
    magnitude.legend(fontsize=7)
    phase.axhline(-180 + 55, color="gray", linestyle=":")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axes in (magnitude, phase):
        axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "loop.png")
    plt.close(figure)

    corner_figure(
        out / "noise.png", "input-referred noise, .noise, channel and bias extracted",
        "frequency (Hz)", "input current noise (pA/rtHz)",
        lambda corner: columns(read_columns(runs / "spec/noise" / corner / "noise.data", 3), scale_y=1e12),
        marks=[lambda axes: axes.axhline(0.6, color="gray", linestyle=":"),
               lambda axes: axes.axvline(5e6, color="gray", linestyle=":")])

    corner_figure(
        out / "injection.png", "injected pulse on tbus, channel and bias extracted",
        "time after the step (ns)", "tbus against its baseline (mV)",
        lambda corner: pulse(runs / "spec/inject" / corner / "pulse.data"), log_x=False)

    # vdda ramps over the first microsecond, pd is held from 10 us to 14 us
    corner_figure(
        out / "startup.png", "start-up and power-down release, channel and bias extracted",
        "time (us)", "out (V)",
        lambda corner: columns(read_columns(runs / "spec/startup" / corner / "startup.data", 2), scale_x=1e6),
        log_x=False)

    corner_figure(
        out / "psrr.png", "supply rejection, channel and bias extracted",
        "frequency (Hz)", "rejection, vdda to out (dB)",
        lambda corner: rejection(read_columns(runs / "spec/psrr" / corner / "psrr.data", 2)))


def main():
    runs = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/curves"
    plot(runs, ROOT / "doc/plots")


if __name__ == "__main__":
    sys.exit(main())
