#!/usr/bin/env python3
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"
STDCELL = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
BOLTZMANN = 1.380649e-23
TEMPERATURE = 300.15
CEXT = 1.5e-12 + 100e-15
FREQUENCY = 5e6
FINGER = 15e-6


def parse(log):
    points = []
    for line in log.splitlines():
        if not line.startswith("point "):
            continue
        fields = dict(item.split("=", 1) for item in line.split()[1:])
        point = {key: float(value) for key, value in fields.items()}
        point["width"] = point["fingers"] * FINGER
        points.append(point)
    if not points:
        raise SystemExit("width: the sweep printed no points")
    return points


def amplifier_term(point):
    resistor = 4 * BOLTZMANN * TEMPERATURE / point["rf_ohm"]
    total = (point["in_pa"] * 1e-12) ** 2
    if total <= resistor:
        raise SystemExit("width: total noise below the resistor's own at %g um" % (point["width"] * 1e6))
    return math.sqrt(total - resistor)


def best(points):
    return min(points, key=lambda p: p["in_pa"])


def run(build):
    build.mkdir(parents=True, exist_ok=True)
    amp = (ROOT / "build/spice/ruftia_amp.spice").read_text()
    swept, count = re.subn(r"^(XM1 .*?) w=\S+ l=(\S+) ng=\S+", r"\1 w={w1} l=\2 ng={ng1}", amp, flags=re.M)
    if count != 1:
        raise SystemExit("width: XM1 not found in build/spice/ruftia_amp.spice")
    cells = [swept] + [(ROOT / "build/spice" / f"{name}.spice").read_text() for name in
                       ("ruftia_follower", "ruftia_feedback", "ruftia_bias", "ruftia_level", "ruftia_outsw", "ruftia_inject")]
    (build / "cells.spice").write_text("\n".join(cells))
    header = [
        f".lib {MODELS}/cornerMOSlv.lib mos_tt",
        f".lib {MODELS}/cornerMOShv.lib mos_tt",
        f".lib {MODELS}/cornerRES.lib res_typ",
        f".lib {MODELS}/cornerCAP.lib cap_typ",
        f".lib {MODELS}/cornerDIO.lib dio_tt",
        ".temp 27",
        ".param vdd=3.3 vddd=1.2",
        ".include cells.spice",
        f".include {STDCELL}",
    ] + [f".include {ROOT}/spice/{name}.spice" for name in ("ruftia_core", "ruftia_channel", "ruftia")]
    deck = (ROOT / "benches/width.sp").read_text().splitlines()
    (build / "run.sp").write_text("\n".join(deck[:1] + header + deck[1:]) + "\n")
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", build / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=build, env=env, capture_output=True, text=True)
    (build / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit("width: ngspice failed, see %s" % (build / "run.log"))
    return parse(result.stdout)


def plot(points, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    widths = [p["width"] * 1e6 for p in points]
    total = [p["in_pa"] for p in points]
    amplifier = [amplifier_term(p) * 1e12 for p in points]
    resistor = math.sqrt(4 * BOLTZMANN * TEMPERATURE / points[0]["rf_ohm"]) * 1e12
    chosen = best(points)

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(widths, total, "o-", label="input-referred total")
    axes.plot(widths, amplifier, "s--", label=r"amplifier term $\omega C_{tot} v_n$")
    axes.axhline(resistor, color="gray", linestyle=":", label=r"$\sqrt{4kT/R_f}$")
    axes.axvline(chosen["width"] * 1e6, color="black", linewidth=0.8)
    axes.set_xscale("log")
    axes.set_xlabel("M1 width (um), 1.2 mA, L 0.45 um")
    axes.set_ylabel("current noise at 5 MHz (pA/rtHz)")
    axes.set_title("input device width, typical, 27 C")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)


def main():
    points = run(ROOT / "build/width")
    for p in points:
        print("width_um = %7.1f  in_pa = %.4f  amplifier_pa = %.4f  cgg_ff = %6.1f  gm_ms = %5.2f  id_ma = %.3f" % (
            p["width"] * 1e6, p["in_pa"], amplifier_term(p) * 1e12, p["cgg_ff"] * 1e15, p["gm_ms"] * 1e3, p["id_ma"] * 1e3))
    print("best_width_um = %.0f" % (best(points)["width"] * 1e6))
    plot(points, ROOT / "doc/plots/width.png")


if __name__ == "__main__":
    sys.exit(main())
