import sys
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))

import curves  # noqa: E402


class ReadColumnsTest(unittest.TestCase):
    def test_known_file(self):
        rows = curves.read_columns(HERE / "cases/loop.data", 3)
        self.assertEqual(len(rows), 3)
        self.assertEqual(rows[1], (5e7, 2.0, -100.0))

    def test_wrong_width_fails(self):
        with self.assertRaises(ValueError):
            curves.read_columns(HERE / "cases/loop.data", 2)

    def test_missing_file_fails(self):
        with self.assertRaises(OSError):
            curves.read_columns(HERE / "cases/absent.data", 3)

    def test_garbled_value_fails(self):
        path = HERE / "cases/garbled.data"
        with self.assertRaises(ValueError):
            curves.read_columns(path, 2)


class CrossoverTest(unittest.TestCase):
    def test_known_answer(self):
        # |T| falls from 2 to 0.5 between 50 and 100 MHz, so it passes 1 two thirds of the way
        frequency, phase = curves.crossover(curves.read_columns(HERE / "cases/loop.data", 3))
        self.assertAlmostEqual(frequency / 1e6, 50 + 50 * 2 / 3)
        self.assertAlmostEqual(phase, -100 - 30 * 2 / 3)

    def test_rising_gain_is_not_a_crossover(self):
        rows = [(1e6, 0.5, -90.0), (2e6, 2.0, -95.0)]
        with self.assertRaises(ValueError):
            curves.crossover(rows)

    def test_order_of_rows_matters(self):
        rows = curves.read_columns(HERE / "cases/loop.data", 3)
        with self.assertRaises(ValueError):
            curves.crossover(list(reversed(rows)))


class WindowTest(unittest.TestCase):
    def test_known_window(self):
        rows = [(1.0, 10.0), (2.0, 20.0), (3.0, 30.0), (4.0, 40.0)]
        self.assertEqual(curves.window(rows, 2.0, 3.0), [(0.0, 20.0), (1.0, 30.0)])

    def test_swapped_bounds_fail(self):
        rows = [(1.0, 10.0), (2.0, 20.0), (3.0, 30.0)]
        with self.assertRaises(ValueError):
            curves.window(rows, 3.0, 1.0)


if __name__ == "__main__":
    unittest.main()
