#!/usr/bin/env python3
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import icarus  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "model/decks"
REFERENCE = 1e6
NOISE_TOP = 15e6
SINE_RMS = 0.5 / math.sqrt(2)
STEP = 20e-12
TONE_AMPLITUDE = 0.1e-6


def setting(name):
    value = os.environ.get(name, "")
    if not value:
        raise MeasureError("%s is not set; the bench runs under signoff" % name)
    return value


def write_spiceinit(directory):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]:
        if not (osdi / name).is_file():
            raise MeasureError("no %s in %s" % (name, osdi))
        lines.append("osdi %s" % (osdi / name))
    (directory / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(name, directory, header, netlist):
    stdcell = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    text = (DECKS / ("%s.sp" % name)).read_text()
    for key, value in [("@HEADER@", header), ("@NETLIST@", netlist), ("@STDCELL@", stdcell), ("@ROOT@", ROOT)]:
        text = text.replace(key, str(value))
    (directory / ("%s.sp" % name)).write_text(text)
    result = subprocess.run(["ngspice", "-b", "%s.sp" % name], capture_output=True, text=True, cwd=directory)
    log = result.stdout + result.stderr
    (directory / ("%s.log" % name)).write_text(log)
    errors = measure.spice_errors(log)
    if result.returncode != 0 or errors:
        raise MeasureError("ngspice %s.sp failed: %s" % (name, "; ".join(errors[:3]) or "exit %d" % result.returncode))
    return log


def transistors(directory, header, netlist):
    figures = {}
    figures.update(measure.read_echoes(simulate("open", directory, header, netlist), ["fo_offset_mv"]))
    table = measure.read_table(directory / "open.data", 7)
    frequencies = table[:, 0]
    gain = table[:, 1] + 1j * table[:, 2]
    transfer = table[:, 3] + 1j * table[:, 4]
    admittance = table[:, 5] + 1j * table[:, 6]
    figures.update(measure.open_loop(frequencies, gain, transfer, admittance, REFERENCE))

    log = simulate("closed", directory, header, netlist)
    figures.update(measure.read_echoes(log, ["out_rest_v", "in_rest_v", "noise_pa", "out_noise_uv"]))
    table = measure.read_table(directory / "tz.data", 2)
    figures["tr_bw"], figures["tr_peaking_db"] = measure.bandwidth(table[:, 0], table[:, 1], REFERENCE)
    figures["tr_tz"] = measure.at_frequency(table[:, 0], table[:, 1], REFERENCE)

    figures.update(measure.read_echoes(simulate("swing", directory, header, netlist), ["out_low_v", "out_high_v"]))
    figures.update(measure.read_echoes(simulate("charge", directory, header, netlist), ["cinj_ff", "vstep_v", "out_down_v"]))
    return figures


def model_values(figures):
    return {
        "RF": figures["rf"], "CF": figures["cf"], "CM": figures["cm"], "CTOT": figures["ctot"],
        "A0": figures["a0"], "FT": figures["ft"], "NOISE": figures["noise_pa"] * 1e-12,
        "OUT_DC": figures["out_rest_v"], "OUT_LOW": figures["out_low_v"], "OUT_HIGH": figures["out_high_v"],
        "OUT_DOWN": figures["out_down_v"], "CINJ": figures["cinj_ff"] * 1e-15, "STEP_V": figures["vstep_v"],
        "DT": STEP, "SEED": 1,
    }


def model_response(values, directory):
    quiet = dict(values, NOISE=0.0)
    vvp = icarus.compile_model(quiet, directory / "quiet.vvp")
    frequencies = [REFERENCE] + list(np.logspace(np.log10(2e6), np.log10(200e6), 51))
    plan = [icarus.tone_plan(f, TONE_AMPLITUDE, 200e-9, 200e-9) for f in frequencies]
    records = icarus.run_tones(vvp, plan, directory, "sweep", 5)
    magnitudes = [abs(measure.fit_harmonics(t, y, f, 1)[0]) / TONE_AMPLITUDE
                  for f, (t, y) in zip(frequencies, records)]
    bw, peaking = measure.bandwidth(frequencies, magnitudes, REFERENCE)
    return bw, peaking, magnitudes[0]


def model_noise(values, directory):
    vvp = icarus.compile_model(values, directory / "noisy.vvp")
    every = 50
    [(times, record)] = icarus.run_tones(vvp, [icarus.tone_plan(0, 0, 100e-9, 20e-6)], directory, "noise", every)
    return math.sqrt(measure.band_power(record, every * STEP, NOISE_TOP))


def main():
    directory = Path(setting("SIGNOFF_DIR"))
    header = setting("SIGNOFF_HEADER")
    netlist = setting("SIGNOFF_NETLIST")
    corner = setting("SIGNOFF_CORNER")
    directory.mkdir(parents=True, exist_ok=True)
    write_spiceinit(directory)

    figures = transistors(directory, header, netlist)
    values = model_values(figures)
    icarus.write_params(directory / "ruftia_model.params", values,
                        "ruftia_model at %s, from the model bench's own decks on the extracted channel and bias generator" % corner)
    values = measure.read_params(directory / "ruftia_model.params", icarus.PARAMETERS)

    bw, peaking, tz = model_response(values, directory)
    noise = model_noise(values, directory)

    printed = [
        ("rf_kohm", values["RF"] / 1e3),
        ("cf_ff", values["CF"] * 1e15),
        ("cm_ff", values["CM"] * 1e15),
        ("ctot_pf", values["CTOT"] * 1e12),
        ("a0", values["A0"]),
        ("ft_ghz", values["FT"] / 1e9),
        ("loop_fc_mhz", figures["fc"] / 1e6),
        ("loop_pm_deg", figures["pm"]),
        ("noise_pa", figures["noise_pa"]),
        ("out_dc_v", values["OUT_DC"]),
        ("out_low_v", values["OUT_LOW"]),
        ("out_high_v", values["OUT_HIGH"]),
        ("out_down_v", values["OUT_DOWN"]),
        ("cinj_ff", values["CINJ"] * 1e15),
        ("vstep_v", values["STEP_V"]),
        ("tz_kohm", tz / 1e3),
        ("tr_tz_kohm", figures["tr_tz"] / 1e3),
        ("bw_mhz", bw / 1e6),
        ("peaking_db", peaking),
        ("tr_bw_mhz", figures["tr_bw"] / 1e6),
        ("tr_peaking_db", figures["tr_peaking_db"]),
        ("bw_error_pct", 100 * (bw / figures["tr_bw"] - 1)),
        ("out_noise_uv", noise * 1e6),
        ("dr_db", 20 * math.log10(SINE_RMS / noise)),
        ("tr_out_noise_uv", figures["out_noise_uv"]),
        ("tr_dr_db", 20 * math.log10(SINE_RMS / (figures["out_noise_uv"] * 1e-6))),
    ]
    print("model at %s: parameters from the extracted channel and bias generator, "
          "written to %s" % (corner, directory / "ruftia_model.params"))
    print("dr_db is an estimate from .noise: the model's white input noise, taken from .noise at 5 MHz, "
          "integrated at its output to 15 MHz against a 1 Vpp sine; tr_dr_db integrates .noise of the transistors")
    for name, value in printed:
        print("%s = %.6g" % (name, value))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, subprocess.SubprocessError) as error:
        print("model: %s" % error, file=sys.stderr)
        sys.exit(1)
