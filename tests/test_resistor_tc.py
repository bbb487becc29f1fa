import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

from erdo import resistor_tc

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "resistor_tc"
MODEL = (CASES / "res_xhigh_po.model.spice").read_text()


def synthetic(kit, rs, tc1=None, heads=184.0, resistance=485e3, names=("r_bias",)):
    """Results as a deck would write them for a resistor restored with body coefficient tc1."""
    tc1 = resistor_tc.body_tc1(kit, rs) if tc1 is None else tc1
    values = {"rs_sheet": rs}
    raw_body = 121.57e3
    for t in resistor_tc.TEMPS:
        body = resistor_tc.polynomial(tc1, kit["body_tc2"], kit["body_tnom"], t)
        body /= resistor_tc.polynomial(tc1, kit["body_tc2"], kit["body_tnom"], 27)
        head = resistor_tc.head_ratio(kit, t)
        values[f"temp_{t}"] = float(t)
        values[f"r_raw_{t}"] = raw_body + heads * head
        for name in names:
            values[f"{name}_{t}"] = (resistance - heads) * body + heads * head
    return values


class Model(unittest.TestCase):
    def test_stand_in(self):
        kit = resistor_tc.parse_model(MODEL)
        self.assertEqual(kit["rsheet"], 2000.0)
        self.assertEqual((kit["body_tc1"], kit["body_tc2"], kit["body_tnom"]), (-1.47e-3, 2.7e-6, 25.0))
        self.assertEqual(kit["sheet_slope"], -5e-7)
        self.assertEqual((kit["head_tc1"], kit["head_tc2"], kit["head_tnom"]), (-4.3e-4, -1.3e-5, 25.0))

    def test_kit_files(self):
        kit = resistor_tc.read_kit(os.environ["PDK_ROOT"], "high")
        self.assertEqual((kit["body_tc1"], kit["body_tc2"], kit["rs"]), (-1.47e-3, 2.7e-6, 2300.0))
        self.assertEqual(resistor_tc.read_kit(os.environ["PDK_ROOT"], "typ")["rs"], 2000.0)

    def test_garbled_model_fails(self):
        cases = {
            "no var_mult term": MODEL.replace("-5e-7*sky130_fd_pr__res_xhigh_po__var_mult*rsheet", "-5e-7*rsheet"),
            "card and instance differ": MODEL.replace("{-1.47e-3-5e-7", "{-1.46e-3-5e-7"),
            "no body tc1": MODEL.replace("+ tc1 = -1.47e-3\n", ""),
            "no head card": MODEL.replace(".model reshead", "* .model reshead"),
            "no rsheet": MODEL.replace("+ rsheet = 2000.0\n", ""),
            "no subcircuit": MODEL.replace(".subckt  sky130_fd_pr__res_xhigh_po", ".subckt other"),
            "no end": MODEL.replace(".ends", "* .ends"),
            "empty": "",
        }
        for name, text in cases.items():
            with self.subTest(case=name):
                with self.assertRaises(resistor_tc.KitError):
                    resistor_tc.parse_model(text)

    def test_sheet(self):
        self.assertEqual(resistor_tc.parse_sheet((CASES / "parameters_res_high.spice").read_text()), 2300.0)
        self.assertEqual(resistor_tc.parse_sheet((CASES / "parameters_res_low.spice").read_text()), 1700.0)
        with self.assertRaises(resistor_tc.KitError):
            resistor_tc.parse_sheet(".param sw_sky130_fd_pr__res_xhigh_po_rs = 2000\n")

    def test_sheet_moves_tc1(self):
        kit = resistor_tc.parse_model(MODEL)
        self.assertAlmostEqual(resistor_tc.body_tc1(kit, 2000.0), -1.47e-3, places=12)
        self.assertAlmostEqual(resistor_tc.body_tc1(kit, 2300.0), -1.62e-3, places=12)
        self.assertAlmostEqual(resistor_tc.body_tc1(kit, 1700.0), -1.32e-3, places=12)

    def test_missing_files_fail(self):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        with self.assertRaises(resistor_tc.KitError):
            resistor_tc.read_kit(folder, "typ")
        with self.assertRaises(resistor_tc.KitError):
            resistor_tc.read_kit(os.environ["PDK_ROOT"], "nokit")


class Figures(unittest.TestCase):
    kit = dict(resistor_tc.parse_model(MODEL), rs=2300.0)

    def test_exact_restoration(self):
        out = resistor_tc.figures(self.kit, synthetic(self.kit, 2300.0), ["r_bias"])
        self.assertLess(out["restore_err_pct"], 1e-9)
        self.assertAlmostEqual(out["heads_ohm"], 184.0, places=6)
        self.assertAlmostEqual(out["kit_tc1_ppm"], -1620.0, places=6)

    def test_misread_coefficient_fails_the_row(self):
        values = synthetic(self.kit, 2300.0, tc1=-1.47e-3 - 5e-7 * 2300.0)
        self.assertGreater(resistor_tc.figures(self.kit, values, ["r_bias"])["restore_err_pct"], 1.0)

    def test_lost_coefficient_fails_the_row(self):
        values = synthetic(self.kit, 2300.0, tc1=0.0, names=("r3", "r2a", "r2b", "r1"))
        out = resistor_tc.figures(self.kit, values, ["r3", "r2a", "r2b", "r1"])
        self.assertGreater(out["restore_err_pct"], 5.0)

    def test_worst_resistor_and_temperature(self):
        names = ("r3", "r2a", "r2b", "r1")
        values = synthetic(self.kit, 2300.0, names=names)
        values["r2b_0"] *= 1.0002
        values["r1_70"] *= 1 - 0.0004
        out = resistor_tc.figures(self.kit, values, list(names))
        self.assertAlmostEqual(out["restore_err_pct"], 0.04, places=6)

    def test_other_sheet_fails(self):
        with self.assertRaises(resistor_tc.KitError):
            resistor_tc.figures(self.kit, synthetic(self.kit, 2000.0), ["r_bias"])

    def test_raw_strip_with_a_coefficient_fails(self):
        values = synthetic(self.kit, 2300.0)
        values["r_raw_70"] *= 0.94
        with self.assertRaises(resistor_tc.KitError):
            resistor_tc.figures(self.kit, values, ["r_bias"])


class Results(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)
        self.good = (CASES / "res_tc_good.txt").read_text()

    def write(self, text):
        path = self.folder / "res_tc.txt"
        path.write_text(text)
        return path

    def test_run_at_tt(self):
        values = resistor_tc.read_results(self.write(self.good), ["r_bias"])
        kit = resistor_tc.read_kit(os.environ["PDK_ROOT"], "typ")
        self.assertAlmostEqual(resistor_tc.figures(kit, values, ["r_bias"])["restore_err_pct"], 0.00147591542, places=9)

    def test_bad_results_fail(self):
        cases = {
            "sentinel": self.good.replace("r_bias_70 = 4.569757472402e+05", "r_bias_70 = -1"),
            "temperature lost at reset": self.good.replace("temp_70 = 7.000000000000e+01", "temp_70 = 2.700000000000e+01"),
            "not a number": self.good.replace("r_raw_0 = 1.217558225325e+05", "r_raw_0 = nan"),
            "garbled": self.good.replace("r_raw_0 = 1.217558225325e+05", "r_raw_0 = 1.2.1"),
            "missing": self.good.replace("r_bias_27 = 4.850771883477e+05\n", ""),
            "twice": self.good + "r_bias_0 = 5e5\n",
            "empty": "",
        }
        for name, text in cases.items():
            with self.subTest(case=name):
                with self.assertRaises(ValueError):
                    resistor_tc.read_results(self.write(text), ["r_bias"])

    def test_missing_file_fails(self):
        with self.assertRaises(OSError):
            resistor_tc.read_results(self.folder / "res_tc.txt", ["r_bias"])

    def run_post(self, bench, **env):
        environment = dict(os.environ, SIGNOFF_DIR=str(self.folder), SIGNOFF_RES="typ", PYTHONPATH=str(ROOT), **env)
        return subprocess.run([sys.executable, "-m", "erdo.resistor_tc", bench], cwd=ROOT, env=environment,
                              capture_output=True, text=True, timeout=60)

    def test_post_script(self):
        self.write(self.good)
        done = self.run_post("res_tc")
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("restore_err_pct = 0.00147591", done.stdout)
        done = self.run_post("res_bgr")
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("restore_err_pct", done.stdout)
        done = self.run_post("res_tc", PDK_ROOT=str(self.folder))
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("restore_err_pct", done.stdout)


if __name__ == "__main__":
    unittest.main()
