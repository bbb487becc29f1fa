import importlib.util
import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np
from scipy.integrate import quad

from erdo import share_noise

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "noise"

spec = importlib.util.spec_from_file_location("noise_bench", ROOT / "tools" / "noise_bench.py")
noise_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise_bench)

FRAME_RATE = 32768 / 328
A = 0.18


class Integrals(unittest.TestCase):
    def test_power_laws(self):
        self.assertAlmostEqual(float(noise_bench.power_law_integral(1.0, 10.0, 4.0, 4.0)), 36.0, places=9)
        self.assertAlmostEqual(float(noise_bench.power_law_integral(1.0, 10.0, 3.0, 0.3)), 3.0 * math.log(10), places=9)
        self.assertAlmostEqual(float(noise_bench.power_law_integral(1.0, 10.0, 5.0, 0.05)), 5.0 * 0.9, places=9)

    def test_single_pole_total(self):
        frequency = np.geomspace(0.1, 1e9, 201)
        density = 1e-6 / np.sqrt(1 + (frequency / 1e3) ** 2)
        total = noise_bench.total_variance(frequency, density)
        self.assertAlmostEqual(total / (1e-12 * 1e3 * math.pi / 2), 1.0, delta=2e-3)

    def test_white_density_is_kept_as_a_over_2_plus_a(self):
        frequency = np.geomspace(0.1, 1e6, 141)
        density = np.full(frequency.size, 2e-6)
        flicker, white = noise_bench.held_parts(frequency, density, A, FRAME_RATE)
        half = FRAME_RATE / 2
        exact_low = 4e-12 * share_noise.frame_gain_integral(0.1, half, A, FRAME_RATE)
        exact_high = 4e-12 * share_noise.frame_gain_integral(half, 1e6, A, FRAME_RATE)
        self.assertAlmostEqual(flicker / exact_low, 1.0, places=9)
        self.assertAlmostEqual(white / exact_high, 1.0, places=9)
        self.assertAlmostEqual((flicker + white) / (4e-12 * 1e6 * share_noise.white_gain(A)), 1.0, delta=1e-3)

    def test_flicker_through_the_frame_filter(self):
        frequency = np.geomspace(0.1, 1e5, 121)
        density = np.sqrt(1e-10 / frequency)
        flicker, _ = noise_bench.held_parts(frequency, density, A, FRAME_RATE)
        expected, _ = quad(lambda f: 1e-10 / f * share_noise.frame_gain(f, A, FRAME_RATE), 0.1, FRAME_RATE / 2,
                           limit=200)
        self.assertAlmostEqual(flicker / expected, 1.0, delta=2e-3)

    def test_lower_bound_moves_the_flicker(self):
        frequency = np.geomspace(0.01, 1e5, 141)
        density = np.sqrt(1e-10 / frequency)
        from_tenth, _ = noise_bench.held_parts(frequency, density, A, FRAME_RATE, 0.1)
        from_hundredth, _ = noise_bench.held_parts(frequency, density, A, FRAME_RATE, 0.01)
        self.assertAlmostEqual(from_hundredth - from_tenth, 1e-10 * math.log(10), delta=1e-12)

    def test_refuses_a_sweep_that_misses_the_band(self):
        frequency = np.geomspace(1.0, 1e6, 121)
        with self.assertRaises(ValueError):
            noise_bench.held_parts(frequency, np.full(121, 1e-6), A, FRAME_RATE)
        frequency = np.geomspace(0.1, 40.0, 121)
        with self.assertRaises(ValueError):
            noise_bench.held_parts(frequency, np.full(121, 1e-6), A, FRAME_RATE)

    def test_top_of_the_sweep(self):
        frequency = np.geomspace(0.1, 1e9, 201)
        noise_bench.check_top(frequency, 1e-6 / np.sqrt(1 + (frequency / 1e3) ** 2))
        with self.assertRaises(ValueError):
            noise_bench.check_top(frequency, np.full(201, 1e-6))


class SampleFilter(unittest.TestCase):
    """A single pole at 2 kHz as simulated."""

    def setUp(self):
        self.frequency = np.geomspace(0.01, 1e10, 241)
        self.gain = 1 / np.sqrt(1 + (self.frequency / 2e3) ** 2)

    def test_power_gain_of_a_pole(self):
        points = np.array([1.0, 2e3, 2e4])
        power = noise_bench.sample_power_gain(self.frequency, self.gain, points)
        np.testing.assert_allclose(power, [1.0, 0.5, 1 / 101], rtol=2e-3)

    def test_coefficient_moves_the_pole(self):
        # at 0.8 of its simulated value the resistor puts the pole at 2.5 kHz
        power = noise_bench.sample_power_gain(self.frequency, self.gain, [2.5e3, 2e3], 0.8)
        np.testing.assert_allclose(power, [0.5, 1 / (1 + 0.8 ** 2)], rtol=2e-3)
        tau = noise_bench.corner_time_constant(self.frequency, self.gain, 0.8)
        self.assertAlmostEqual(tau / (0.8 / (2 * math.pi * 2e3)), 1.0, delta=2e-3)

    def test_time_constant(self):
        tau = noise_bench.corner_time_constant(self.frequency, self.gain)
        self.assertAlmostEqual(tau / (1 / (2 * math.pi * 2e3)), 1.0, delta=2e-3)

    def test_filtered_white_density(self):
        # 1 uV/rtHz under a pole at 1 kHz through the filter's pole at 2 kHz
        density = 1e-6 / np.sqrt(1 + (self.frequency[20:200] / 1e3) ** 2)
        sampled = density * np.sqrt(noise_bench.sample_power_gain(self.frequency, self.gain, self.frequency[20:200]))
        total = noise_bench.total_variance(self.frequency[20:200], sampled)
        self.assertAlmostEqual(total / (1e-12 * math.pi / 2 * 1e3 * 2e3 / 3e3), 1.0, delta=2e-3)

    def test_bad_responses_fail(self):
        with self.assertRaises(ValueError):
            noise_bench.sample_power_gain(self.frequency, 0.5 * self.gain, [1e3])
        with self.assertRaises(ValueError):
            noise_bench.sample_power_gain(self.frequency[40:], self.gain[40:], [0.1])
        with self.assertRaises(ValueError):
            noise_bench.sample_power_gain(self.frequency, self.gain, [1e3], 0)
        with self.assertRaises(ValueError):
            noise_bench.corner_time_constant(self.frequency, np.ones(self.frequency.size))
        with self.assertRaises(ValueError):
            noise_bench.corner_time_constant(self.frequency, np.full(self.frequency.size, 0.5))


class Parsing(unittest.TestCase):
    def test_density_file(self):
        frequency, density = noise_bench.read_density(CASES / "density_good.txt")
        self.assertEqual(frequency.size, 11)
        self.assertAlmostEqual(density[4], 2.23777e-06)

    def test_bad_density_files_fail(self):
        for name in ("density_garbled.txt", "density_nan.txt", "density_column.txt", "density_short.txt",
                     "density_falling.txt"):
            with self.subTest(name), self.assertRaises(ValueError):
                noise_bench.read_density(CASES / name)
        with self.assertRaises(OSError):
            noise_bench.read_density(CASES / "no_such_density.txt")

    def test_log_with_an_error_line_fails(self):
        noise_bench.check_log((CASES / "core_clean.log").read_text(), "core")
        with self.assertRaises(RuntimeError):
            noise_bench.check_log((CASES / "core_error.log").read_text(), "core")

    def test_resistors_under_the_deck(self):
        found = noise_bench.resistors((CASES / "cells.spice").read_text())
        self.assertEqual(found["sky130_fd_pr__res_high_po"], ["xamp.xrz"])
        self.assertEqual(found["sky130_fd_pr__res_xhigh_po_0p69"], ["xsh.x2"])
        self.assertEqual(sorted(found["sky130_fd_pr__res_xhigh_po"]),
                         ["xamp.xpair.xinner", "xamp.xrsp", "xbgr.x3", "xbgr.xr1", "xbias.xrs", "xsh.x3"])

    def test_sample_network_resistors_are_set_apart(self):
        found = noise_bench.resistors((CASES / "cells.spice").read_text())
        counted, sampled = noise_bench.split_sampled(found)
        self.assertEqual(sampled, ["xsh.x2", "xsh.x3"])
        self.assertEqual(sorted(counted), ["sky130_fd_pr__res_high_po", "sky130_fd_pr__res_xhigh_po"])
        self.assertEqual(sorted(counted["sky130_fd_pr__res_xhigh_po"]),
                         ["xamp.xpair.xinner", "xamp.xrsp", "xbgr.x3", "xbgr.xr1", "xbias.xrs"])

    def test_every_leaf_is_given(self):
        noise_bench.leaves_given((CASES / "cells.spice").read_text())
        with self.assertRaises(ValueError):
            noise_bench.leaves_given((CASES / "no_ota.spice").read_text())

    def test_resistor_verdicts(self):
        resistance = 315e3
        full = noise_bench.thermal_density(resistance, 70)
        self.assertAlmostEqual(full, math.sqrt(4 * 1.380649e-23 * 343.15 * resistance), places=15)
        self.assertEqual(noise_bench.resistor_verdict("plain", full, None, resistance, 70), "noisy")
        self.assertEqual(noise_bench.resistor_verdict("body", 0.02 * full, full, resistance, 70), "added")
        for raw, fixed in ((0.02 * full, None), (0.02 * full, 0.5 * full), (2 * full, None), (0.02 * full, 2 * full)):
            with self.assertRaises(ValueError):
                noise_bench.resistor_verdict("bad", raw, fixed, resistance, 70)


class Command(unittest.TestCase):
    """tools/noise_bench.py as signoff runs it, with a stand-in ngspice."""

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)
        bin_folder = self.folder / "bin"
        bin_folder.mkdir()
        ngspice = bin_folder / "ngspice"
        ngspice.write_text(f'#!/bin/sh\nexec "{sys.executable}" "{CASES / "fake_ngspice.py"}" "$@"\n')
        ngspice.chmod(0o755)
        (self.folder / "header.spice").write_text("* corner header stand-in\n")
        self.run_folder = self.folder / "run"
        self.run_folder.mkdir()
        self.env = dict(os.environ)
        self.env.update({
            "PATH": f"{bin_folder}{os.pathsep}{os.environ.get('PATH', '')}",
            "SIGNOFF_HEADER": str(self.folder / "header.spice"),
            "SIGNOFF_NETLIST": str(CASES / "cells.spice"),
            "SIGNOFF_DIR": str(self.run_folder),
            "SIGNOFF_VDD": "1.8",
            "SIGNOFF_TEMP": "70",
            "FAKE_NGSPICE": "good",
        })

    def run_bench(self, mode):
        self.env["FAKE_NGSPICE"] = mode
        done = subprocess.run([sys.executable, str(ROOT / "tools" / "noise_bench.py")], env=self.env,
                              capture_output=True, text=True, timeout=60)
        figures = {}
        for line in done.stdout.splitlines():
            name, _, value = line.partition(" = ")
            figures[name] = float(value)
        return done, figures

    def test_held_noise(self):
        done, figures = self.run_bench("good")
        self.assertEqual(done.returncode, 0, done.stderr)
        kt_c = 1.380649e-23 * 343.15 / 11.5e-12
        self.assertAlmostEqual(figures["kt_c_uv"], math.sqrt(kt_c) * 1e6, places=4)
        total = 1e-12 * 1e3 * math.pi / 2
        self.assertAlmostEqual(figures["vbuf_rms_uv"] / (math.sqrt(total) * 1e6), 1.0, delta=2e-3)
        # the stand-in's filter pole, 2.7 kHz as simulated, lies at 3 kHz with the coefficient of 0.9
        sampled = total * 3e3 / (1e3 + 3e3)
        self.assertAlmostEqual(figures["sampled_rms_uv"] / (math.sqrt(sampled) * 1e6), 1.0, delta=2e-3)
        self.assertAlmostEqual(figures["sample_tau_us"], 1e6 / (2 * math.pi * 3e3), delta=0.1)
        held = kt_c + share_noise.white_gain(2.1 / 11.5) * sampled
        self.assertAlmostEqual(figures["held_uv"] / (math.sqrt(held) * 1e6), 1.0, delta=5e-3)
        self.assertAlmostEqual(figures["vbuf_density_uv_rthz"], 1 / math.sqrt(2), delta=1e-3)
        self.assertIn("adds the body's 4kT/R to each of its 5 instances", done.stderr)
        self.assertIn("xsh.x3: no body loop", done.stderr)
        loops = (self.run_folder / "core" / "body_loops.spice").read_text()
        self.assertIn("xbias.xrs", loops)
        self.assertNotIn("xsh.", loops)
        rows = (self.run_folder / "noise_density.txt").read_text().splitlines()
        self.assertTrue(rows[0].startswith("#"))
        self.assertEqual(len(rows), 202)

    def test_failures(self):
        for mode in ("vbg", "error", "missing", "garbled", "fix_short", "sample_missing", "sample_low", "sample_flat"):
            with self.subTest(mode):
                done, figures = self.run_bench(mode)
                self.assertNotEqual(done.returncode, 0)
                self.assertNotIn("held_uv", figures)


if __name__ == "__main__":
    unittest.main()
