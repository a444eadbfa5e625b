import cmath
import math
import re
from pathlib import Path

import numpy as np

ECHO = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)\s*$")
SPICE_ERRORS = ("error", "aborted", "timestep too small", "iteration limit", "no convergence",
                "transient op started")


class MeasureError(ValueError):
    pass


def read_echoes(text, names):
    """Values printed as 'name = number', each name exactly once."""
    found = {}
    for line in text.splitlines():
        match = ECHO.match(line)
        if match and match.group(1) in names:
            name, value = match.groups()
            if name in found:
                raise MeasureError("%s printed twice" % name)
            try:
                number = float(value)
            except ValueError:
                raise MeasureError("%s = '%s' is not a number" % (name, value)) from None
            if not math.isfinite(number):
                raise MeasureError("%s = %s" % (name, value))
            found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError("not printed: %s" % ", ".join(missing))
    return found


def spice_errors(text):
    return [line.strip() for line in text.splitlines()
            if any(word in line.lower() for word in SPICE_ERRORS)]


def read_table(path, columns):
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise MeasureError("%s:%d: %d columns, expected %d" % (path, number, len(fields), columns))
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError("%s:%d: not a number" % (path, number)) from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError("%s:%d: not finite" % (path, number))
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError("%s: no data" % path)
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError("%s: first column does not rise" % path)
    return table


def at_frequency(frequencies, values, frequency):
    """Linear in log frequency, for real or complex values."""
    frequencies = np.asarray(frequencies, dtype=float)
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise MeasureError("%g Hz lies outside %g to %g Hz" % (frequency, frequencies[0], frequencies[-1]))
    values = np.asarray(values)
    position = np.log(frequency)
    scale = np.log(frequencies)
    if np.iscomplexobj(values):
        return complex(np.interp(position, scale, values.real), np.interp(position, scale, values.imag))
    return float(np.interp(position, scale, values))


def bandwidth(frequencies, magnitudes, reference=1e6):
    """-3 dB frequency against the value at the reference, and the peaking in dB above it."""
    frequencies = np.asarray(frequencies, dtype=float)
    magnitudes = np.asarray(magnitudes, dtype=float)
    if len(frequencies) != len(magnitudes) or len(frequencies) < 2:
        raise MeasureError("frequencies and magnitudes differ in length")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(magnitudes))):
        raise MeasureError("response is not finite")
    if np.any(np.diff(frequencies) <= 0):
        raise MeasureError("frequencies do not rise")
    base = at_frequency(frequencies, magnitudes, reference)
    if base <= 0:
        raise MeasureError("no response at the reference")
    level = 20 * np.log10(np.maximum(magnitudes, 1e-300) / base)
    above = frequencies > reference
    peaking = max(0.0, float(level[above].max())) if above.any() else 0.0
    previous_f, previous_level = reference, 0.0
    for frequency, value in zip(frequencies[above], level[above]):
        if value < -3.0:
            share = (previous_level + 3.0) / (previous_level - value)
            return math.exp(math.log(previous_f) + share * math.log(frequency / previous_f)), peaking
        previous_f, previous_level = frequency, value
    raise MeasureError("the response never falls 3 dB below its %g Hz value" % reference)


def fit_harmonics(times, values, frequency, count):
    """Least-squares fit of a mean and `count` harmonics; complex amplitudes, the first being the tone."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(times) != len(values):
        raise MeasureError("times and values differ in length")
    if len(times) < 4 * count + 2:
        raise MeasureError("%d samples are too few for %d harmonics" % (len(times), count))
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise MeasureError("samples are not finite")
    if np.any(np.diff(times) <= 0):
        raise MeasureError("sample times do not rise")
    if frequency <= 0 or (times[-1] - times[0]) * frequency < 0.99:
        raise MeasureError("record shorter than one period of %g Hz" % frequency)
    columns = [np.ones_like(times)]
    for harmonic in range(1, count + 1):
        phase = 2 * np.pi * harmonic * frequency * times
        columns += [np.cos(phase), np.sin(phase)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return [complex(solution[2 * k - 1], -solution[2 * k]) for k in range(1, count + 1)]


def thd_db(amplitudes):
    fundamental = abs(amplitudes[0])
    if fundamental == 0:
        raise MeasureError("no fundamental")
    rest = math.sqrt(sum(abs(amplitude) ** 2 for amplitude in amplitudes[1:]))
    return 20 * math.log10(max(rest, 1e-300) / fundamental)


def band_power(values, step, top):
    """Mean square of the record between DC (excluded) and `top` Hz, from its DFT."""
    values = np.asarray(values, dtype=float)
    if len(values) < 16 or not np.all(np.isfinite(values)):
        raise MeasureError("record too short or not finite")
    if step <= 0 or top <= 0 or top > 0.5 / step:
        raise MeasureError("band top %g Hz does not fit a %g s step" % (top, step))
    spectrum = np.fft.rfft(values - values.mean())
    frequencies = np.fft.rfftfreq(len(values), step)
    weights = np.where(frequencies == 0.5 / step, 1.0, 2.0)
    band = (frequencies > 0) & (frequencies <= top)
    return float(np.sum(weights[band] * np.abs(spectrum[band]) ** 2) / len(values) ** 2)


def crossover(frequencies, loop):
    """First frequency where |loop| falls through 1, with the phase there in degrees."""
    magnitude = np.abs(loop)
    for i in range(1, len(frequencies)):
        if magnitude[i - 1] >= 1 > magnitude[i]:
            share = (math.log(magnitude[i - 1])) / (math.log(magnitude[i - 1]) - math.log(magnitude[i]))
            frequency = math.exp(math.log(frequencies[i - 1]) + share * math.log(frequencies[i] / frequencies[i - 1]))
            return frequency, math.degrees(cmath.phase(at_frequency(frequencies, loop, frequency)))
    raise MeasureError("loop gain never falls through 1")


def open_loop(frequencies, gain, transfer, admittance, reference=1e6, fit_band=(1e6, 300e6)):
    """Model parameters from the loop broken between fo and fb, with fb held at ac ground.

    gain is -fo/in, transfer the current into the held fb per volt at in, admittance the current
    into in per volt. The input admittance is fitted as G + sC0 + sCm A(s), so the part of it that
    follows the amplifier's own output (Cgd of the input device through the cascode) goes with Cf.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    omega = 2 * np.pi * reference
    network = at_frequency(frequencies, transfer, reference)
    if network.real <= 0 or network.imag <= 0:
        raise MeasureError("feedback network is not an RC at %g Hz" % reference)
    rf = 1 / network.real
    cf = network.imag / omega

    band = (frequencies >= fit_band[0]) & (frequencies <= fit_band[1])
    if band.sum() < 10:
        raise MeasureError("too few points in the fitting band")
    s = 2j * np.pi * frequencies[band]
    weight = 1 / np.abs(admittance[band])
    basis = np.column_stack([np.ones(band.sum()), s, s * gain[band]]) * weight[:, None]
    target = admittance[band] * weight
    solution, *_ = np.linalg.lstsq(np.vstack([basis.real, basis.imag]),
                                   np.concatenate([target.real, target.imag]), rcond=None)
    _, ctot, cm = solution
    if ctot <= cf:
        raise MeasureError("input capacitance %g F is not above Cf" % ctot)

    a0 = abs(gain[0])
    loop = gain * transfer / admittance
    fc, phase = crossover(frequencies, loop)
    ft = fc * abs(at_frequency(frequencies, gain, fc))
    return {"rf": rf, "cf": cf, "cm": float(cm), "ctot": float(ctot), "a0": a0, "ft": ft,
            "fc": fc, "pm": 180 + phase}


def read_params(path, names):
    """Lines of 'NAME = value'; every name once, nothing else."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        match = re.match(r"^([A-Z][A-Z0-9_]*)\s*=\s*(\S+)$", text)
        if not match:
            raise MeasureError("%s:%d: not 'NAME = value'" % (path, number))
        name, value = match.groups()
        if name not in names:
            raise MeasureError("%s:%d: unknown parameter %s" % (path, number, name))
        if name in values:
            raise MeasureError("%s:%d: %s given twice" % (path, number, name))
        try:
            values[name] = float(value)
        except ValueError:
            raise MeasureError("%s:%d: %s is not a number" % (path, number, name)) from None
        if not math.isfinite(values[name]):
            raise MeasureError("%s:%d: %s is not finite" % (path, number, name))
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError("%s: missing %s" % (path, ", ".join(missing)))
    return values
