import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "model"))

import icarus  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

GRID = np.logspace(5, 9, 401)


def one_pole(corner):
    return np.abs(1 / (1 + 1j * GRID / corner))


def two_pole(f0, q):
    s = 1j * GRID / f0
    return np.abs(1 / (1 + s / q + s * s))


class BandwidthTest(unittest.TestCase):
    def test_one_pole(self):
        bw, peaking = measure.bandwidth(GRID, one_pole(27e6))
        self.assertAlmostEqual(bw / 27e6, 1, delta=0.003)
        self.assertEqual(peaking, 0.0)

    def test_butterworth(self):
        bw, _ = measure.bandwidth(GRID, two_pole(30e6, 1 / math.sqrt(2)))
        self.assertAlmostEqual(bw / 30e6, 1, delta=0.003)

    def test_peaking(self):
        # q = 2: peak of q / sqrt(1 - 1/(4 q^2)) = 2.066, 6.30 dB
        _, peaking = measure.bandwidth(GRID, two_pole(30e6, 2.0))
        self.assertAlmostEqual(peaking, 20 * math.log10(2 / math.sqrt(1 - 1 / 16)), delta=0.02)

    def test_scale_does_not_matter(self):
        bw, _ = measure.bandwidth(GRID, 1e5 * one_pole(27e6))
        self.assertAlmostEqual(bw / 27e6, 1, delta=0.003)

    def test_falling_edge_above_the_reference(self):
        # a high-pass corner at 100 kHz lies below the reference and must not be taken
        def response(f):
            return np.abs(1 / (1 + 1j * f / 20e6)) * np.abs(1j * f / 1e5 / (1 + 1j * f / 1e5))

        dense = np.linspace(10e6, 40e6, 300001)
        expected = dense[np.argmax(response(dense) < response(1e6) * 10 ** (-3 / 20))]
        bw, _ = measure.bandwidth(GRID, response(GRID))
        self.assertAlmostEqual(bw / expected, 1, delta=0.003)
        self.assertGreater(bw, 19e6)

    def test_no_fall_fails(self):
        with self.assertRaises(MeasureError):
            measure.bandwidth(GRID, np.ones_like(GRID))

    def test_reversed_order_fails(self):
        with self.assertRaises(MeasureError):
            measure.bandwidth(GRID[::-1], one_pole(27e6)[::-1])

    def test_not_finite_fails(self):
        response = one_pole(27e6)
        response[200] = np.nan
        with self.assertRaises(MeasureError):
            measure.bandwidth(GRID, response)

    def test_reference_outside_fails(self):
        with self.assertRaises(MeasureError):
            measure.bandwidth(GRID[GRID > 2e6], one_pole(27e6)[GRID > 2e6])


class HarmonicsTest(unittest.TestCase):
    frequency = 3e6
    # 2.37 periods, so the record holds no whole number of them
    times = np.arange(0, 2.37 / 3e6, 100e-12)

    def signal(self, third):
        phase = 2 * np.pi * self.frequency * self.times
        return 0.8 + 0.5 * np.sin(phase + 0.3) + third * np.sin(3 * phase)

    def test_amplitude_and_thd(self):
        amplitudes = measure.fit_harmonics(self.times, self.signal(0.005), self.frequency, 5)
        self.assertAlmostEqual(abs(amplitudes[0]), 0.5, places=9)
        self.assertAlmostEqual(abs(amplitudes[2]), 0.005, places=9)
        self.assertAlmostEqual(measure.thd_db(amplitudes), -40.0, places=6)

    def test_second_against_third(self):
        phase = 2 * np.pi * self.frequency * self.times
        values = 0.5 * np.sin(phase) + 0.05 * np.cos(2 * phase)
        amplitudes = measure.fit_harmonics(self.times, values, self.frequency, 3)
        self.assertAlmostEqual(abs(amplitudes[1]), 0.05, places=9)
        self.assertAlmostEqual(abs(amplitudes[2]), 0.0, places=9)

    def test_clean_sine(self):
        amplitudes = measure.fit_harmonics(self.times, self.signal(0.0), self.frequency, 5)
        self.assertLess(measure.thd_db(amplitudes), -150)

    def test_short_record_fails(self):
        times = self.times[self.times < 0.5 / self.frequency]
        with self.assertRaises(MeasureError):
            measure.fit_harmonics(times, self.signal(0.0)[: len(times)], self.frequency, 5)

    def test_not_finite_fails(self):
        values = self.signal(0.0)
        values[10] = np.inf
        with self.assertRaises(MeasureError):
            measure.fit_harmonics(self.times, values, self.frequency, 5)

    def test_times_out_of_order_fail(self):
        with self.assertRaises(MeasureError):
            measure.fit_harmonics(self.times[::-1], self.signal(0.0), self.frequency, 5)


class BandPowerTest(unittest.TestCase):
    step = 1e-9
    times = np.arange(20000) * 1e-9

    def test_tone_in_band(self):
        values = 0.3 + np.sin(2 * np.pi * 5e6 * self.times)
        self.assertAlmostEqual(measure.band_power(values, self.step, 15e6), 0.5, places=6)

    def test_tone_out_of_band(self):
        values = np.sin(2 * np.pi * 30e6 * self.times) + 0.1 * np.sin(2 * np.pi * 5e6 * self.times)
        self.assertAlmostEqual(measure.band_power(values, self.step, 15e6), 0.005, places=6)

    def test_white_noise(self):
        values = np.random.default_rng(1).normal(0, 1e-3, len(self.times))
        power = measure.band_power(values, self.step, 15e6)
        self.assertAlmostEqual(power / (1e-6 * 15e6 / 500e6), 1, delta=0.1)

    def test_band_above_nyquist_fails(self):
        with self.assertRaises(MeasureError):
            measure.band_power(np.zeros(100), self.step, 600e6)

    def test_not_finite_fails(self):
        values = np.zeros(100)
        values[3] = np.nan
        with self.assertRaises(MeasureError):
            measure.band_power(values, self.step, 15e6)


class OpenLoopTest(unittest.TestCase):
    rf, cf, ctot, cm, a0, ft = 100e3, 70e-15, 2.3e-12, 5e-15, 1000.0, 2.5e9

    def data(self):
        s = 2j * np.pi * np.logspace(4, 9.5, 551)
        gain = self.a0 / (1 + s * self.a0 / (2 * np.pi * self.ft))
        transfer = 1 / self.rf + s * self.cf
        admittance = 1 / self.rf + s * self.ctot + s * self.cm * gain
        return np.abs(s) / (2 * np.pi), gain, transfer, admittance

    def test_known_network(self):
        found = measure.open_loop(*self.data())
        self.assertAlmostEqual(found["rf"] / self.rf, 1, places=6)
        self.assertAlmostEqual(found["cf"] / self.cf, 1, places=6)
        self.assertAlmostEqual(found["ctot"] / self.ctot, 1, places=4)
        self.assertAlmostEqual(found["cm"] / self.cm, 1, places=3)
        self.assertAlmostEqual(found["a0"] / self.a0, 1, places=3)
        self.assertAlmostEqual(found["ft"] / self.ft, 1, delta=0.01)

    def test_crossover(self):
        # |T| = 1 where |A| = |Yin / Yt|, near ft Cf / Ctot
        found = measure.open_loop(*self.data())
        self.assertAlmostEqual(found["fc"] / (self.ft * (self.cf + self.cm) / self.ctot), 1, delta=0.08)
        self.assertTrue(60 < found["pm"] < 100)

    def test_swapped_sign_fails(self):
        frequencies, gain, transfer, admittance = self.data()
        with self.assertRaises(MeasureError):
            measure.open_loop(frequencies, gain, -transfer, admittance)


class EchoTest(unittest.TestCase):
    names = ["out_rest_v", "in_rest_v", "noise_pa", "out_noise_uv"]

    def test_known_log(self):
        found = measure.read_echoes((HERE / "cases/model_closed.log").read_text(), self.names)
        self.assertEqual(found["noise_pa"], 0.441024)
        self.assertEqual(found["out_noise_uv"], 165.896)

    def test_empty_value_fails(self):
        with self.assertRaises(MeasureError):
            measure.read_echoes((HERE / "cases/model_closed_garbled.log").read_text(), self.names)

    def test_missing_name_fails(self):
        with self.assertRaises(MeasureError):
            measure.read_echoes((HERE / "cases/model_closed.log").read_text(), self.names + ["cinj_ff"])

    def test_twice_fails(self):
        text = (HERE / "cases/model_closed.log").read_text() + "noise_pa = 0.5\n"
        with self.assertRaises(MeasureError):
            measure.read_echoes(text, self.names)

    def test_not_finite_fails(self):
        with self.assertRaises(MeasureError):
            measure.read_echoes("noise_pa = nan\n", ["noise_pa"])

    def test_errors_are_found(self):
        self.assertEqual(measure.spice_errors((HERE / "cases/model_closed.log").read_text()), [])
        self.assertEqual(len(measure.spice_errors((HERE / "cases/model_closed_garbled.log").read_text())), 2)
        self.assertEqual(len(measure.spice_errors("Note: Transient op started\n")), 1)


class ParamsTest(unittest.TestCase):
    def test_known_file(self):
        values = measure.read_params(HERE / "cases/model.params", icarus.PARAMETERS)
        self.assertEqual(values["RF"], 99076.1698)
        self.assertEqual(values["SEED"], 1)

    def test_round_trip(self):
        values = measure.read_params(HERE / "cases/model.params", icarus.PARAMETERS)
        with tempfile.TemporaryDirectory() as directory:
            path = Path(directory) / "model.params"
            icarus.write_params(path, values, "round trip")
            self.assertEqual(measure.read_params(path, icarus.PARAMETERS), values)

    def test_missing_fails(self):
        with self.assertRaises(MeasureError):
            measure.read_params(HERE / "cases/model_missing.params", icarus.PARAMETERS)

    def test_garbled_fails(self):
        with self.assertRaises(MeasureError):
            measure.read_params(HERE / "cases/model_garbled.params", icarus.PARAMETERS)

    def test_unknown_fails(self):
        with self.assertRaises(MeasureError):
            measure.read_params(HERE / "cases/model.params", icarus.PARAMETERS[:-1])


class SamplesTest(unittest.TestCase):
    def test_known_file(self):
        records = icarus.read_samples(HERE / "cases/model_tones.samples", 2)
        self.assertEqual(len(records), 2)
        self.assertEqual(list(records[1][0]), [2.0e-7, 2.002e-7])
        self.assertEqual(records[1][1][1], 0.812539)

    def test_truncated_fails(self):
        with self.assertRaises(MeasureError):
            icarus.read_samples(HERE / "cases/model_truncated.samples", 2)

    def test_wrong_count_fails(self):
        with self.assertRaises(MeasureError):
            icarus.read_samples(HERE / "cases/model_tones.samples", 3)


if __name__ == "__main__":
    unittest.main()
