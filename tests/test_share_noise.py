import math
import unittest

import numpy as np
from scipy.integrate import quad

from erdo import share_noise

# Figures from "The noise a clock does not make", sections "Two sampling events, and neither is
# the answer", "What the cancellation is doing" and "What it means for a design".
T_290 = 290.0
UV_ON_10PF = 20.0
UV_ON_100PF = 6.328
SPLIT_A = 0.02
SAMPLED_SPLIT = 0.49505
SHARED_SPLIT = 0.50495

# Every seeded run must land within 3 standard errors of its closed form, computed from the pole
# and the run length as in the section "Measured, by a route that shares no algebra with it".
BOUND = 3
RATIOS = [0.001, 0.01, 0.02, 0.1, 0.2, 1.0, 10.0]
FRAMES = 400_000
CH = 10e-12
T_70C = 343.15


def measured(a, frames=FRAMES, seed=1, drop=None, scale=1.0, input_var=0.0):
    cs = a * CH
    sample_var = share_noise.sample_variance(T_70C, cs) * scale
    share_var = share_noise.share_variance(T_70C, cs, CH) * scale
    if drop == "sample":
        sample_var = 0.0
    if drop == "share":
        share_var = 0.0
    held = share_noise.run(a, sample_var, share_var, frames, seed, input_var)
    return float(np.mean(held ** 2))


class ClosedForms(unittest.TestCase):
    def test_kt_over_c_at_290_k(self):
        self.assertAlmostEqual(math.sqrt(share_noise.held_variance(T_290, 10e-12)) * 1e6, UV_ON_10PF, places=1)
        self.assertAlmostEqual(math.sqrt(share_noise.held_variance(T_290, 100e-12)) * 1e6, UV_ON_100PF, places=3)

    def test_split_at_a_fiftieth(self):
        self.assertAlmostEqual(share_noise.sampled_part(SPLIT_A), SAMPLED_SPLIT, places=5)
        self.assertAlmostEqual(share_noise.shared_part(SPLIT_A), SHARED_SPLIT, places=5)

    def test_parts_add_up_to_kt_over_ch(self):
        for a in RATIOS:
            cs = a * CH
            p = share_noise.pole(a)
            stationary = ((1 - p) ** 2 * share_noise.sample_variance(T_70C, cs)
                          + share_noise.share_variance(T_70C, cs, CH)) / (1 - p * p)
            self.assertAlmostEqual(stationary / share_noise.held_variance(T_70C, CH), 1.0, places=12)

    def test_white_gain(self):
        self.assertAlmostEqual(share_noise.white_gain(2 / 11.2), 0.0819672, places=6)
        self.assertAlmostEqual(share_noise.white_gain(1.0), 1 / 3, places=12)

    def test_refuses_nonsense(self):
        with self.assertRaises(ValueError):
            share_noise.ratio(0, 1e-12)
        with self.assertRaises(ValueError):
            share_noise.pole(-0.1)
        with self.assertRaises(ValueError):
            share_noise.held_variance(-1, 1e-12)


class FrameFilter(unittest.TestCase):
    def test_one_period_averages_to_the_white_gain(self):
        for a in (0.01, 0.18, 3.0):
            whole = share_noise.frame_gain_integral(0.0, 100.0, a, 100.0)
            self.assertAlmostEqual(whole / 100.0, share_noise.white_gain(a), places=12)
            shifted = share_noise.frame_gain_integral(1234.5, 1334.5, a, 100.0)
            self.assertAlmostEqual(shifted / 100.0, share_noise.white_gain(a), places=9)

    def test_closed_form_against_quadrature(self):
        a, rate = 0.18, 99.9
        for f_from, f_to in ((0.1, 3.0), (0.0, 49.95), (40.0, 160.0), (49.95, 149.85), (250.0, 1017.3)):
            points = [rate * k for k in range(1, 12) if f_from < rate * k < f_to]
            numeric, _ = quad(share_noise.frame_gain, f_from, f_to, args=(a, rate), points=points or None, limit=500)
            self.assertAlmostEqual(share_noise.frame_gain_integral(f_from, f_to, a, rate) / numeric, 1.0, places=7)

    def test_passes_dc_and_blocks_half_the_frame_rate(self):
        a = 0.18
        self.assertAlmostEqual(float(share_noise.frame_gain(0.0, a, 100.0)), 1.0, places=12)
        p = share_noise.pole(a)
        self.assertAlmostEqual(float(share_noise.frame_gain(50.0, a, 100.0)), ((1 - p) / (1 + p)) ** 2, places=12)


class SeededRuns(unittest.TestCase):
    def test_held_variance_is_kt_over_ch_at_every_ratio(self):
        expected = share_noise.held_variance(T_70C, CH)
        for seed, a in enumerate(RATIOS, start=1):
            error = share_noise.variance_error(expected, a, FRAMES)
            value = measured(a, seed=seed)
            self.assertLess(abs(value - expected), BOUND * error, f"a = {a}: {value} against {expected}")

    def test_bound_catches_a_doubled_source_and_a_missing_input(self):
        expected = share_noise.held_variance(T_70C, CH)
        for seed, a in enumerate(RATIOS, start=1):
            error = share_noise.variance_error(expected, a, FRAMES)
            for wrong in (measured(a, seed=seed, scale=2.0), measured(a, seed=seed, drop="sample")):
                self.assertGreater(abs(wrong - expected), BOUND * error, f"a = {a} passed a wrong recursion")

    def test_split_at_a_fiftieth_from_runs(self):
        expected = share_noise.held_variance(T_70C, CH)
        for drop, part in (("share", SAMPLED_SPLIT), ("sample", SHARED_SPLIT)):
            error = share_noise.variance_error(part * expected, SPLIT_A, FRAMES)
            value = measured(SPLIT_A, seed=11, drop=drop)
            self.assertLess(abs(value - part * expected), BOUND * error, f"without the {drop} switch")

    def test_white_input_is_filtered_by_a_over_2_plus_a(self):
        input_var = 1e-7
        for seed, a in enumerate((0.02, 0.18, 1.0), start=21):
            held = share_noise.run(a, 0.0, 0.0, FRAMES, seed, input_var)
            expected = share_noise.white_gain(a) * input_var
            error = share_noise.variance_error(expected, a, FRAMES)
            self.assertLess(abs(float(np.mean(held ** 2)) - expected), BOUND * error)

    def test_runs_repeat_with_their_seed(self):
        first = share_noise.run(0.18, 1e-9, 1e-9, 1000, 5)
        again = share_noise.run(0.18, 1e-9, 1e-9, 1000, 5)
        self.assertTrue(np.array_equal(first, again))


if __name__ == "__main__":
    unittest.main()
