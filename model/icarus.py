import math
import subprocess
from pathlib import Path

import numpy as np

from measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model/ruftia_model.sv", ROOT / "model/ruftia_model_tb.sv"]
PARAMETERS = ["RF", "CF", "CM", "CTOT", "A0", "FT", "NOISE", "OUT_DC", "OUT_LOW", "OUT_HIGH",
              "OUT_DOWN", "CINJ", "STEP_V", "DT", "SEED"]
TOP = "ruftia_model_tb"


def write_params(path, values, title):
    lines = ["# %s" % title]
    for name in PARAMETERS:
        value = values[name]
        lines.append("%s = %d" % (name, value) if name == "SEED" else "%s = %.9g" % (name, value))
    Path(path).write_text("\n".join(lines) + "\n")


def compile_model(values, output):
    flags = []
    for name in PARAMETERS:
        value = values[name]
        flags.append("-P%s.%s=%s" % (TOP, name, int(value) if name == "SEED" else repr(float(value))))
    command = ["iverilog", "-g2012", "-s", TOP, "-o", str(output)] + flags + [str(path) for path in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError("iverilog failed: %s" % (result.stderr.strip() or result.stdout.strip()))
    return output


def tone_plan(frequency, amplitude, settle, least_window):
    """Settling, then a whole number of periods covering at least least_window (all in seconds)."""
    if frequency > 0:
        periods = max(1, math.ceil(least_window * frequency - 1e-9))
        window = periods / frequency
    else:
        window = least_window
    return (frequency, amplitude, settle * 1e9, window * 1e9)


def run_tones(vvp, plan, directory, name, every):
    """Runs one tone after another; returns a (times, values) pair for each."""
    directory = Path(directory)
    tones = directory / ("%s.tones" % name)
    samples = directory / ("%s.samples" % name)
    tones.write_text("".join("%.9e %.9e %.6f %.6f\n" % tone for tone in plan))
    command = ["vvp", "-n", str(vvp), "+tones=%s" % tones, "+samples=%s" % samples, "+every=%d" % every]
    result = subprocess.run(command, capture_output=True, text=True, cwd=directory)
    (directory / ("%s.log" % name)).write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise MeasureError("vvp failed on %s: %s" % (name, (result.stdout + result.stderr).strip()[-400:]))
    return read_samples(samples, len(plan))


def read_samples(path, count):
    groups = [([], []) for _ in range(count)]
    finished = False
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if fields and fields[0] == "end":
            if len(fields) != 2 or fields[1] != str(count):
                raise MeasureError("%s:%d: ran %s tones, expected %d" % (path, number, fields[1:], count))
            finished = True
            continue
        if len(fields) != 3 or finished:
            raise MeasureError("%s:%d: not 'tone time value'" % (path, number))
        try:
            index, time, value = int(fields[0]), float(fields[1]), float(fields[2])
        except ValueError:
            raise MeasureError("%s:%d: not a number" % (path, number)) from None
        if not (0 <= index < count and math.isfinite(time) and math.isfinite(value)):
            raise MeasureError("%s:%d: tone %s out of range or value not finite" % (path, number, fields[0]))
        groups[index][0].append(time)
        groups[index][1].append(value)
    if not finished:
        raise MeasureError("%s: the run stopped early" % path)
    for index, (times, _) in enumerate(groups):
        if not times:
            raise MeasureError("%s: tone %d has no samples" % (path, index))
    return [(np.array(times), np.array(values)) for times, values in groups]
