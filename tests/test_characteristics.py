import sys
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))

import characteristics  # noqa: E402


class ReadFiguresTest(unittest.TestCase):
    def test_known_log(self):
        figures = characteristics.read_figures(HERE / "cases/figures.log")
        self.assertEqual(figures, {"fo_offset_mv": 0.0012, "tz_1meg_kohm": 98.4, "bw_mhz": 27.2, "tz1": 98439.18})

    def test_missing_log_fails(self):
        with self.assertRaises(OSError):
            characteristics.read_figures(HERE / "cases/absent.log")

    def test_garbled_number_fails(self):
        with self.assertRaises(ValueError):
            characteristics.read_figures(HERE / "cases/garbled.log")


class WorstTest(unittest.TestCase):
    def test_low_in_both_orders(self):
        self.assertEqual(characteristics.worst({"a": 2.0, "b": 1.0}, "low"), [("b", 1.0)])
        self.assertEqual(characteristics.worst({"b": 1.0, "a": 2.0}, "low"), [("b", 1.0)])

    def test_high_in_both_orders(self):
        self.assertEqual(characteristics.worst({"a": 2.0, "b": 1.0}, "high"), [("a", 2.0)])
        self.assertEqual(characteristics.worst({"b": 1.0, "a": 2.0}, "high"), [("a", 2.0)])

    def test_far_takes_the_magnitude(self):
        self.assertEqual(characteristics.worst({"a": 0.5, "b": -0.7}, "far"), [("b", -0.7)])
        self.assertEqual(characteristics.worst({"b": -0.7, "a": 0.5}, "far"), [("b", -0.7)])

    def test_span(self):
        self.assertEqual(characteristics.worst({"a": 3.0, "b": 1.0, "c": 2.0}, "span"), [("b", 1.0), ("a", 3.0)])

    def test_empty_and_unknown_fail(self):
        with self.assertRaises(ValueError):
            characteristics.worst({}, "low")
        with self.assertRaises(ValueError):
            characteristics.worst({"a": 1.0}, "sideways")


if __name__ == "__main__":
    unittest.main()
