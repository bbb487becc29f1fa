import math
import unittest
from pathlib import Path

import numpy as np

from erdo import model

CASES = Path(__file__).resolve().parent / "cases" / "model"

# An ideal core: one exponential with n = 1, no recombination or high injection, no RE, no heads,
# no coefficient or lift on the resistors, and an ideal loop.
IDEAL = dict(model.IDEAL_LOOP, **{
    "pnp_is0_a": 1e-17, "pnp_xti": 3.0, "pnp_eg_ev": 1.12, "pnp_n0": 1.0, "pnp_n1_per_k": 0.0,
    "pnp_n2_per_k2": 0.0, "pnp_ise0_a": 1e-40, "pnp_xte": 0.0, "pnp_ne": 2.0, "pnp_ikf_a": 1e6,
    "pnp_re_ohm": 0.0, "res_strip_ohm": 45e3, "res_tc1_per_k": 0.0, "res_tc2_per_k2": 0.0,
    "res_head_ohm": 0.0, "res_head_tc1_per_k": 0.0, "res_head_tc2_per_k2": 0.0, "res_lift_per_v": 0.0,
})

# a unit that looks like the kit's, for the fits
PNP = {"pnp_is0_a": 1.5e-18, "pnp_xti": 1.1, "pnp_eg_ev": 1.2, "pnp_n0": 1.028, "pnp_n1_per_k": 0.0,
       "pnp_n2_per_k2": -8e-7, "pnp_ise0_a": 1e-16, "pnp_xte": 0.0, "pnp_ne": 1.6, "pnp_ikf_a": 3e-5,
       "pnp_re_ohm": 219.0}


class Banba(unittest.TestCase):

    def test_ideal_core_by_hand(self):
        # At 27 C VT = 25.865 mV. With VA = VB and R2A = R2B, Q1 and Q2 carry the same current,
        # so I_Q1 R1 = VT ln 8 = 53.78 mV and I_Q1 = 149.4 nA through R1 = 8 x 45 kOhm.
        # VEB1 = VT ln(149.4 nA / 1e-17 A) = 0.6059 V, I = I_Q1 + VEB1/R2 = 149.4 + 177.2 nA and
        # VBG = I R3 = 326.6 nA x 1.665 MOhm = 0.5437 V.
        vt = 1.380649e-23 * 300.15 / 1.602176634e-19
        r1, r2, r3 = 8 * 45e3, 76 * 45e3, 37 * 45e3
        q1 = vt * math.log(8) / r1
        veb1 = vt * math.log(q1 / 1e-17)
        vbg = r3 * (veb1 / r2 + q1)
        self.assertAlmostEqual(vbg, 0.5437, delta=1e-4)
        self.assertAlmostEqual(vbg, (r3 / r2) * (veb1 + (r2 / r1) * vt * math.log(8)), places=12)

        core = model.solve_core(27, IDEAL)
        self.assertAlmostEqual(core["vbg"], vbg, delta=1e-7)
        self.assertAlmostEqual(core["va"], veb1, delta=1e-7)
        self.assertAlmostEqual(core["q1"], q1, delta=1e-12)
        self.assertAlmostEqual(core["branch"], veb1 / r2 + q1, delta=1e-12)

    def test_amp_offset_lowers_vref_about_r3_over_r1(self):
        # VA - VB = +1 mV takes 1 mV from the VT ln 8 across R1, so the branch current falls and VBG
        # with it, by about R3(1/R1 + 1/R2) = 5.1 times the offset.
        base = model.solve_core(27, IDEAL)["vbg"]
        shifted = model.solve_core(27, dict(IDEAL, amp_offset_v_c0=1e-3))["vbg"]
        self.assertLess(shifted - base, -4.5e-3)
        self.assertGreater(shifted - base, -6.0e-3)

    def test_mirror_and_r3_scale_vbg(self):
        base = model.solve_core(27, IDEAL)["vbg"]
        scaled = model.solve_core(27, dict(IDEAL, mirror_c_c0=1.001))["vbg"]
        self.assertAlmostEqual(scaled / base, 1.001, places=9)


class Pnp(unittest.TestCase):

    def test_voltage_and_current_invert(self):
        for current in (5e-9, 2e-7, 1e-6):
            veb = model.emitter_voltage(current, 35, PNP)
            self.assertAlmostEqual(float(model.emitter_current(veb, 35, PNP, current)), current, delta=current * 1e-9)

    def test_fit_recovers_a_known_unit(self):
        temps, volts, currents = [], [], []
        for temp in (0, 17.5, 35, 52.5, 70):
            for current in np.geomspace(3e-9, 1e-6, 30):
                temps.append(temp)
                currents.append(current)
                volts.append(model.emitter_voltage(current, temp, PNP))
        fitted, rms = model.fit_pnp(temps, volts, currents)
        self.assertLess(rms, 1e-7)
        for temp in (0, 27, 70):
            for current in (20e-9, 150e-9):
                self.assertAlmostEqual(model.emitter_voltage(current, temp, fitted),
                                       model.emitter_voltage(current, temp, PNP), delta=1e-6)
            # the difference across the 1:8 ratio is what R3/R1 multiplies
            self.assertAlmostEqual(
                model.emitter_voltage(150e-9, temp, fitted) - model.emitter_voltage(150e-9 / 8, temp, fitted),
                model.emitter_voltage(150e-9, temp, PNP) - model.emitter_voltage(150e-9 / 8, temp, PNP), delta=5e-7)

    def test_fit_refuses_too_little_data(self):
        with self.assertRaises(ValueError):
            model.fit_pnp([27, 27], [0.6, 0.65], [1e-8, 1e-7])
        with self.assertRaises(ValueError):
            model.fit_pnp([0] * 20 + [70] * 20, [0.6] * 40, [-1e-8] * 40)


class Resistors(unittest.TestCase):

    def test_fit_recovers_known_strips(self):
        known = {"res_strip_ohm": 45e3, "res_tc1_per_k": -1.46e-3, "res_tc2_per_k2": 2.7e-6,
                 "res_head_ohm": 92.0, "res_head_tc1_per_k": -4.8e-4, "res_head_tc2_per_k2": -1.3e-5,
                 "res_lift_per_v": -2.6e-4}
        temps = np.array([0, 17.5, 35, 52.5, 70])
        drop, lift = model.RES_DROP_V, model.RES_LIFT_V
        short = model.resistance(1, temps, drop, known)
        long = model.resistance(76, temps, drop, known)
        lifted = model.resistance(76, temps, 2 * lift + drop, known)
        fitted = model.fit_resistors(temps, short, long, lifted, 76)
        for name, value in known.items():
            self.assertAlmostEqual(fitted[name] / value, 1, places=6, msg=name)

    def test_quadratic_refuses_two_temperatures(self):
        with self.assertRaises(ValueError):
            model.fit_quadratic([0, 70], [1.0, 1.1])

    def test_loop_fit_is_exact_on_a_quadratic(self):
        temps = np.array([0, 17.5, 35, 52.5, 70])
        offset = -0.75e-3 - 2.5e-6 * (temps - 27) + 1e-9 * (temps - 27) ** 2
        fitted = model.fit_loop(temps, offset, -offset, np.ones(5), 1 + 1e-5 * (70 - temps))
        self.assertAlmostEqual(model.loop_value("amp_offset_v", 52.5, fitted), offset[3], delta=1e-12)
        self.assertAlmostEqual(model.loop_value("buf_offset_v", 0, fitted), -offset[0], delta=1e-12)
        self.assertAlmostEqual(model.loop_value("mirror_c", 0, fitted), 1 + 7e-4, delta=1e-12)


class Hold(unittest.TestCase):

    def test_held_shift_by_hand(self):
        # droop 10 uV a sleep before the wake: V_inf = VBUF - d (Cs + Ch)/Cs = 0.6 - 60 uV;
        # 1 fC into Cs adds 0.5 mV
        self.assertAlmostEqual(model.held_vref(0.6, 2e-12, 10e-12, 10e-6, 0, 0), 0.6 - 60e-6, delta=1e-12)
        self.assertAlmostEqual(model.held_vref(0.6, 2e-12, 10e-12, 0, 1e-15, 0), 0.6005, delta=1e-12)
        self.assertAlmostEqual(model.held_vref(0.6, 2e-12, 10e-12, 0, 0, -1e-15), 0.5995, delta=1e-12)

    def test_recursion_reaches_the_fixed_point(self):
        args = (0.6, 2e-12, 10e-12, 10e-6, 0.3e-15, -0.1e-15)
        values = model.frame_recursion(0.0, *args, frames=400)
        self.assertAlmostEqual(values[-1], model.held_vref(*args), delta=1e-12)

    def test_refuses_a_zero_capacitance(self):
        with self.assertRaises(ValueError):
            model.held_vref(0.6, 0, 10e-12, 0, 0, 0)

    def test_table_interpolates_and_refuses_outside(self):
        params = {"droop_v_t0c": 1e-6, "droop_v_t17p5c": 2e-6, "droop_v_t70c": 9e-6}
        self.assertAlmostEqual(model.hold_value("droop_v", 8.75, params), 1.5e-6, delta=1e-15)
        with self.assertRaises(ValueError):
            model.hold_value("droop_v", 75, params)
        with self.assertRaises(ValueError):
            model.hold_value("cs_f", 27, params)


class ParameterFile(unittest.TestCase):

    def test_recorded_run_reads_and_solves(self):
        # parameters from a tt run of tools/model_bench.py; its held VREF at 27 C was 0.6005 V
        params = model.read_parameters(CASES / "params_tt.txt", model.PNP_NAMES + model.RES_NAMES + model.LOOP_NAMES)
        self.assertAlmostEqual(model.held_point(27, params)["vref"], 0.6005, delta=0.5e-3)

    def test_missing_file_fails(self):
        with self.assertRaises(OSError):
            model.read_parameters(CASES / "no_such_params.txt", [])

    def test_garbled_files_fail(self):
        for name in ("params_garbled.txt", "params_nan.txt", "params_twice.txt", "params_text.txt"):
            with self.subTest(name=name), self.assertRaises(ValueError):
                model.read_parameters(CASES / name, [])

    def test_missing_name_fails(self):
        with self.assertRaises(ValueError):
            model.read_parameters(CASES / "params_tt.txt", ["pnp_no_such_parameter"])

    def test_write_then_read(self):
        import tempfile
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "params.txt"
            model.write_parameters(path, {"pnp_n0": 1.0324, "res_strip_ohm": 45358.8})
            self.assertEqual(model.read_parameters(path, ["pnp_n0"]), {"pnp_n0": 1.0324, "res_strip_ohm": 45358.8})


if __name__ == "__main__":
    unittest.main()
