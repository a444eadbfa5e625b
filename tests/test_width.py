import math
import sys
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))

import width  # noqa: E402

FOUR_KT = 4 * width.BOLTZMANN * width.TEMPERATURE


class ParseTest(unittest.TestCase):
    def test_sweep_log(self):
        points = width.parse((HERE / "cases/width_sweep.log").read_text())
        self.assertEqual([p["fingers"] for p in points], [8, 28, 80])
        self.assertAlmostEqual(points[1]["width"], 420e-6)
        self.assertAlmostEqual(points[2]["in_pa"], 0.48)

    def test_no_points_fails(self):
        with self.assertRaises(SystemExit):
            width.parse("Circuit: nothing swept\n")

    def test_garbled_point_fails(self):
        with self.assertRaises(ValueError):
            width.parse("point fingers=8 in_pa=zero rf_ohm=1e5\n")


class AmplifierTermTest(unittest.TestCase):
    def test_known_answer(self):
        resistor = math.sqrt(FOUR_KT / 1e5)
        amplifier = 0.3e-12
        total = math.sqrt(resistor ** 2 + amplifier ** 2)
        point = {"rf_ohm": 1e5, "in_pa": total * 1e12, "width": 420e-6}
        self.assertAlmostEqual(width.amplifier_term(point) / amplifier, 1.0, places=6)

    def test_resistor_counts_once(self):
        # a factor of 2 in Rf moves the answer well beyond rounding
        point = {"rf_ohm": 1e5, "in_pa": 0.5, "width": 420e-6}
        doubled = dict(point, rf_ohm=2e5)
        self.assertGreater(width.amplifier_term(doubled) - width.amplifier_term(point), 0.05e-12)

    def test_total_below_resistor_fails(self):
        point = {"rf_ohm": 1e5, "in_pa": 0.3, "width": 420e-6}
        with self.assertRaises(SystemExit):
            width.amplifier_term(point)


class BestWidthTest(unittest.TestCase):
    def test_minimum_in_both_orders(self):
        points = width.parse((HERE / "cases/width_sweep.log").read_text())
        for order in (points, list(reversed(points))):
            self.assertEqual(width.best(order)["fingers"], 28)


if __name__ == "__main__":
    unittest.main()
