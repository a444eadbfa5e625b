import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))

import line_load  # noqa: E402


def netlist(extra):
    lines = [f"C{n} xarray.{name}{k} 0 10f" for n, (name, k) in
             enumerate((name, k) for name in ("pd", "oe", "te", "inj", "step") for k in range(8))]
    return "\n".join(lines + extra) + "\n"


class LoadTest(unittest.TestCase):
    def test_known_sum(self):
        found = line_load.loads(netlist(["C100 xarray.te7 xarray.te6 0.05p", "C101 a_1_2# xarray.te7 2.5f"]))
        self.assertAlmostEqual(found["te7"], 62.5e-15)
        self.assertAlmostEqual(found["te6"], 60e-15)
        self.assertAlmostEqual(found["pd0"], 10e-15)

    def test_inner_nets_are_not_lines(self):
        found = line_load.loads(netlist(["C100 xarray.xchannel0.xlspd.in 0 1p", "C101 xarray.pd01 0 1p"]))
        self.assertEqual(len(found), 40)
        self.assertAlmostEqual(found["pd0"], 10e-15)

    def test_worst_in_either_order(self):
        for extra in (["C100 xarray.oe3 0 90f", "C101 xarray.step5 0 40f"],
                      ["C100 xarray.step5 0 90f", "C101 xarray.oe3 0 40f"]):
            with tempfile.NamedTemporaryFile("w", suffix=".spice") as file:
                file.write(netlist(extra))
                file.flush()
                output = io.StringIO()
                with contextlib.redirect_stdout(output):
                    line_load.main([file.name])
            worst = "oe3" if extra[0].startswith("C100 xarray.oe3") else "step5"
            self.assertIn(f"longest line {worst}", output.getvalue())
            self.assertIn("line_cap_max_ff = 100.0", output.getvalue())

    def test_missing_netlist_fails(self):
        with self.assertRaises(SystemExit):
            line_load.main(["/nonexistent/ruftia8.spice"])

    def test_missing_line_fails(self):
        with tempfile.NamedTemporaryFile("w", suffix=".spice") as file:
            file.write(netlist([]).replace("xarray.step7", "xarray.stepx"))
            file.flush()
            with self.assertRaises(SystemExit):
                line_load.main([file.name])

    def test_garbled_value_fails(self):
        with self.assertRaises(ValueError):
            line_load.loads("C1 xarray.pd0 0 ten\n")


if __name__ == "__main__":
    unittest.main()
