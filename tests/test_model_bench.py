import importlib.util
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "tools" / "model_bench.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()


class Tables(unittest.TestCase):

    def test_good_table(self):
        data = bench.read_table(CASES, "table_good.txt", 3, 3)
        self.assertEqual(data.shape, (3, 3))
        self.assertEqual(list(data[:, 0]), [0.0, 35.0, 70.0])
        self.assertEqual(data[2, 2], 4.0)

    def test_bad_tables_fail(self):
        for name, columns, rows in (("table_sentinel.txt", 3, 3), ("table_ragged.txt", 3, 2),
                                    ("table_short.txt", 3, 2), ("table_good.txt", 3, 4),
                                    ("no_such_table.txt", 3, 3)):
            with self.subTest(name=name), self.assertRaises(RuntimeError):
                bench.read_table(CASES, name, columns, rows)

    def test_temperatures_checked(self):
        bench.check_temps("table", [0, 35, 70], [0, 35, 70])
        with self.assertRaises(RuntimeError):
            bench.check_temps("table", [0, 27, 70], [0, 35, 70])


class ParameterFile(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)

    def test_recorded_run_has_every_name(self):
        names = bench.required_names(True)
        self.assertIn("amp_offset_v_c0", names)
        self.assertIn("droop_v_t17p5c", names)
        params = bench.model.read_parameters(CASES / "params_tt.txt", names)
        self.assertEqual(len(set(names) - set(params)), 0)

    def test_garbled_or_short_file_fails(self):
        text = (CASES / "params_tt.txt").read_text().splitlines()
        cases = {
            "garbled": text[:3] + ["pnp_n0 1.03"] + text[3:],
            "short": [line for line in text if not line.startswith("droop_v_t35c")],
            "empty": [],
        }
        for name, lines in cases.items():
            path = self.folder / f"{name}.txt"
            path.write_text("\n".join(lines) + "\n")
            with self.subTest(name=name), self.assertRaises(ValueError):
                bench.model.read_parameters(path, bench.required_names(True))

    def test_loop_stage_fails_on_a_garbled_file(self):
        path = self.folder / bench.PARAMS_FILE
        path.write_text("res_strip_ohm = 45e3\npnp_n0 = one\n")
        with self.assertRaises(ValueError):
            bench.loop_parameters(str(path))


class Curve(unittest.TestCase):

    def test_csv_has_a_header_and_the_points(self):
        curve = {0: {"vref": 0.5998, "vbg": 0.5994, "va": 0.7391, "branch": 0.3427e-6},
                 5: {"vref": 0.5999, "vbg": 0.5995, "va": 0.7305, "branch": 0.3455e-6}}
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "curve.csv"
            bench.write_curve(path, curve, {0: 0.59988})
            lines = path.read_text().splitlines()
        self.assertEqual(lines[0].split(",")[0], "temp_c")
        self.assertIn("transistors_vref_v", lines[0])
        self.assertEqual(lines[1].split(","), ["0", "0.599800000", "0.599400000", "0.739100000", "0.342700", "0.599880000"])
        self.assertEqual(lines[2].split(",")[-1], "")


class Command(unittest.TestCase):

    def test_fails_outside_signoff(self):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        done = subprocess.run([sys.executable, str(ROOT / "tools" / "model_bench.py")], env=environment,
                              capture_output=True, text=True, timeout=60)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("vref_err_mv", done.stdout)


if __name__ == "__main__":
    unittest.main()
