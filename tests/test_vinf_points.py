import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "vinf_points"
LEAVES = ["erdo_bias", "erdo_ota", "erdo_amp", "erdo_bgr", "erdo_sh"]

# The stand-in ngspice puts V-infinity at 0.606 V + 10 uV/C (T - 27) + 1 mV/V (VDD - 1.8).
V_NOMINAL = 0.606


class Command(unittest.TestCase):
    """tools/vinf_points.py run as signoff runs it, in a copy of the project with a stand-in ngspice."""

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)
        self.project = self.folder / "project"
        for part in ("netlist", "benches"):
            shutil.copytree(CASES / part, self.project / part)
        (self.project / "tools").mkdir()
        shutil.copy(ROOT / "tools" / "vinf_points.py", self.project / "tools")
        image = self.project / "build" / "rtl" / "erdo_seq_cosim.vvp"
        image.parent.mkdir(parents=True)
        image.write_text("cosim image stand-in\n")

        bin_folder = self.folder / "bin"
        bin_folder.mkdir()
        ngspice = bin_folder / "ngspice"
        ngspice.write_text(f'#!/bin/sh\nexec "{sys.executable}" "{CASES / "fake_ngspice.py"}" "$@"\n')
        ngspice.chmod(0o755)

        (self.folder / "header.spice").write_text("* corner header stand-in\n")
        (self.folder / "cells.spice").write_text(
            "* leaf stand-ins\n" + "".join(f".subckt {cell} a b\n.ends {cell}\n" for cell in LEAVES))
        self.run_folder = self.folder / "run"
        self.run_folder.mkdir()
        self.env = dict(os.environ)
        self.env.update({
            "PATH": f"{bin_folder}{os.pathsep}{os.environ.get('PATH', '')}",
            "PYTHONPATH": str(ROOT),
            "PDK_ROOT": str(CASES / "pdk"),
            "SIGNOFF_HEADER": str(self.folder / "header.spice"),
            "SIGNOFF_NETLIST": str(self.folder / "cells.spice"),
            "SIGNOFF_DIR": str(self.run_folder),
            "SIGNOFF_VDD": "1.8",
            "SIGNOFF_TEMP": "27",
            "FAKE_NGSPICE": "good",
        })

    def run_bench(self, kind, **env):
        self.env.update(env)
        done = subprocess.run([sys.executable, str(self.project / "tools" / "vinf_points.py"), kind],
                              env=self.env, capture_output=True, text=True, timeout=60)
        figures = {}
        for line in done.stdout.splitlines():
            name, _, value = line.partition(" = ")
            figures[name] = float(value)
        return done, figures

    def test_tempco(self):
        done, figures = self.run_bench("tempco")
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(len([name for name in figures if name.startswith("vref_")]), 8)
        self.assertAlmostEqual(figures["vref_t40c_v"], V_NOMINAL + 13 * 10e-6, places=9)
        self.assertAlmostEqual(figures["ppm_c"], 70 * 10e-6 / (V_NOMINAL * 70) * 1e6, places=4)

    def test_line(self):
        done, figures = self.run_bench("line", SIGNOFF_TEMP="70")
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertAlmostEqual(figures["vref_v1p62_v"], V_NOMINAL + 43 * 10e-6 - 0.18e-3, places=9)
        self.assertAlmostEqual(figures["dv_mv"], 0.36, places=6)

    def test_point_deck(self):
        done, _ = self.run_bench("tempco")
        self.assertEqual(done.returncode, 0, done.stderr)
        point = self.run_folder / "t40c"
        deck = (point / "point.sp").read_text()
        self.assertTrue(deck.startswith("* Erdo V-infinity point t40c"))
        lines = deck.splitlines()
        self.assertIn(".temp 40", lines)
        self.assertIn(".param vdd=1.8", lines)
        self.assertLess(lines.index(f".include {self.folder / 'header.spice'}"),
                        lines.index(f".include {self.folder / 'cells.spice'}"))
        self.assertNotIn("netlist/erdo_", deck)
        self.assertNotIn("../netlist/erdo_core.spice", deck)
        self.assertIn(".param start_level=0", lines)
        self.assertIn("wrdata vref.txt v(vref)", lines)
        kit = (point / "kit_cells.spice").read_text()
        self.assertIn(".subckt sky130_fd_sc_hd__buf_1 ", kit)
        self.assertNotIn("buf_16", kit)
        core = (point / "erdo_core.spice").read_text()
        self.assertIn('sim_args=["./cosim.vvp"]', core)
        self.assertIn(".param tc_res_kit = 1", core)
        self.assertNotIn(".include erdo_tc.spice", core)
        self.assertTrue((point / "cosim.vvp").is_symlink())

    def good_point(self):
        """A point folder from a good run, whose frames.txt and vref.txt a later run must not read."""
        done, _ = self.run_bench("tempco")
        self.assertEqual(done.returncode, 0, done.stderr)
        kept = self.folder / "kept"
        shutil.copytree(self.run_folder / "t40c", kept)
        shutil.rmtree(self.run_folder)
        self.run_folder.mkdir()
        return kept

    def assert_fails(self, done, figures):
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("ppm_c", figures)
        self.assertNotIn("dv_mv", figures)

    def test_missing_frames_fail(self):
        self.assert_fails(*self.run_bench("tempco", FAKE_NGSPICE="missing"))

    def test_stale_frames_are_not_read(self):
        (self.run_folder / "t40c").mkdir()
        shutil.copytree(self.good_point(), self.run_folder / "t40c", dirs_exist_ok=True)
        self.assert_fails(*self.run_bench("tempco", FAKE_NGSPICE="missing"))

    def test_garbled_frames_fail(self):
        for mode in ("garbled", "nan", "short"):
            with self.subTest(mode=mode):
                self.assert_fails(*self.run_bench("tempco", FAKE_NGSPICE=mode))

    def test_ngspice_error_or_exit_fails(self):
        for mode in ("error", "exit"):
            with self.subTest(mode=mode):
                self.assert_fails(*self.run_bench("tempco", FAKE_NGSPICE=mode))

    def test_missing_cosim_image_fails(self):
        (self.project / "build" / "rtl" / "erdo_seq_cosim.vvp").unlink()
        self.assert_fails(*self.run_bench("tempco"))

    def test_missing_kit_cell_fails(self):
        pdk = self.folder / "pdk"
        shutil.copytree(CASES / "pdk", pdk)
        library = pdk / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
        library.write_text(library.read_text().replace("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_2"))
        self.assert_fails(*self.run_bench("tempco", PDK_ROOT=str(pdk)))

    def test_missing_leaf_fails(self):
        (self.folder / "cells.spice").write_text("* erdo_bgr alone\n.subckt erdo_bgr a b\n.ends erdo_bgr\n")
        self.assert_fails(*self.run_bench("tempco"))

    def test_outside_signoff_fails(self):
        del self.env["SIGNOFF_NETLIST"]
        self.assert_fails(*self.run_bench("tempco"))

    def test_unknown_kind_fails(self):
        self.assert_fails(*self.run_bench("noise"))


if __name__ == "__main__":
    unittest.main()
