"""layout/rules.py on small cells drawn here, each with one rule met or broken."""

import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))

import klayout.db as db  # noqa: E402

import rules  # noqa: E402


def drawn(shapes):
    """A cell of rectangles in um, as layer: [(x1, y1, x2, y2), ...], written to a file of its own."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for layer, boxes in shapes.items():
        index = layout.layer(*layer)
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    handle, path = tempfile.mkstemp(suffix=".gds")
    os.close(handle)
    layout.write(path)
    return path


class Rules(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.rules = rules.load_rules()

    def finds(self, shapes):
        path = drawn(shapes)
        try:
            return {rule: at for rule, _, at in rules.check(path, self.rules)[1]}
        finally:
            os.remove(path)

    def plates(self, gap):
        # two Metal4 plates 20 um wide and 40 um long, joined at the top: a notch of the given width
        return {rules.METALS["Metal4"]: [(0, 0, 20, 40), (20 + gap, 0, 40 + gap, 40), (0, 40, 40 + gap, 41)]}

    def test_notch_between_wide_arms(self):
        self.assertEqual(self.finds(self.plates(0.4)), {"M4.f": [(20.2, 20.0)]})

    def test_wide_arms_far_enough(self):
        self.assertEqual(self.finds(self.plates(0.6)), {})

    def test_narrow_line_beside_wide_rail(self):
        metal1 = rules.METALS["Metal1"]
        long_run = {metal1: [(0, 0, 10, 0.6), (2, 0.805, 4.64, 1.8)]}
        self.assertEqual(list(self.finds(long_run)), ["M1.e"])
        short_run = {metal1: [(0, 0, 10, 0.6), (2, 0.805, 2.8, 1.8)]}
        self.assertEqual(self.finds(short_run), {})

    def test_far_end_of_a_long_active(self):
        # an N+ active 38 um long, a tie 0.5 um beyond its top, and then one beyond its bottom too
        active = (0, 0, 10, 38)
        tie = (0, 38.5, 10, 38.8)
        one = {rules.ACTIV: [active, tie], rules.PSD: [(-0.1, 38.4, 10.1, 38.9)]}
        at = self.finds(one)["LU.b"]
        self.assertEqual(len(at), 1)
        self.assertLess(at[0][1], 19.0)
        both = {rules.ACTIV: [active, tie, (0, -0.8, 10, -0.5)],
                rules.PSD: [(-0.1, 38.4, 10.1, 38.9), (-0.1, -0.9, 10.1, -0.4)]}
        self.assertEqual(self.finds(both), {})

    def test_unreadable_cell_fails(self):
        script = os.path.join(os.path.dirname(__file__), "..", "layout", "rules.py")
        run = subprocess.run([sys.executable, script, "/nonexistent/case.gds"], capture_output=True, text=True)
        self.assertEqual(run.returncode, 1)
        self.assertIn("cannot run", run.stdout)


if __name__ == "__main__":
    unittest.main()
