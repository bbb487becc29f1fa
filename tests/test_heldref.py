import math
import os
import tempfile
import unittest
from pathlib import Path

import numpy as np

from erdo import heldref

CASES = Path(__file__).resolve().parent / "cases" / "heldref"
PERIOD = 1 / 32768


def frames(v_start, v_in, k, count):
    values = [v_start]
    for _ in range(count):
        values.append(k * values[-1] + (1 - k) * v_in)
    return values


class FixedPoint(unittest.TestCase):
    def test_geometric_sequence_reaches_its_limit(self):
        k = 0.848
        values = frames(0.612, 0.6005, k, 4)
        self.assertAlmostEqual(heldref.fixed_point(values[-2], values[-1], k), 0.6005, delta=1e-12)

    def test_error_is_not_halved_or_doubled(self):
        k = 0.848
        values = frames(0.612, 0.6005, k, 3)
        v_held = heldref.fixed_point(values[-2], values[-1], k)
        correction = values[-1] - 0.6005
        self.assertLess(abs(v_held - 0.6005), 1e-3 * abs(correction))
        wrong_sign = values[-1] - (values[-1] - values[-2]) * k / (1 - k)
        self.assertGreater(abs(wrong_sign - 0.6005), 0.5 * abs(correction))

    def test_rising_and_falling_approach(self):
        k = 0.7
        rising = frames(0.55, 0.6, k, 3)
        falling = frames(0.65, 0.6, k, 3)
        self.assertAlmostEqual(heldref.fixed_point(rising[-2], rising[-1], k), 0.6, delta=1e-12)
        self.assertAlmostEqual(heldref.fixed_point(falling[-2], falling[-1], k), 0.6, delta=1e-12)
        self.assertLess(rising[-1], 0.6)
        self.assertGreater(falling[-1], 0.6)

    def test_k_from_capacitances(self):
        self.assertAlmostEqual(heldref.share_ratio(2e-12, 11.2e-12), 11.2 / 13.2, delta=1e-12)
        self.assertNotAlmostEqual(heldref.share_ratio(11.2e-12, 2e-12), 11.2 / 13.2, delta=0.1)

    def test_bad_inputs_fail(self):
        for k in (0, 1, -0.2, 1.5, math.nan):
            with self.assertRaises(ValueError):
                heldref.fixed_point(0.6, 0.6, k)
        with self.assertRaises(ValueError):
            heldref.fixed_point(math.nan, 0.6, 0.8)
        with self.assertRaises(ValueError):
            heldref.fixed_point("garbled", 0.6, 0.8)
        with self.assertRaises(ValueError):
            heldref.share_ratio(0, 1e-12)


class SettleTime(unittest.TestCase):
    def test_exponential_settles_at_its_time_constant(self):
        tau, start = 10e-6, 5e-6
        time = np.linspace(0, 200e-6, 200001)
        vref = np.where(time < start, 0.0, 0.6 * (1 - np.exp(-(time - start) / tau)))
        self.assertAlmostEqual(heldref.settle_time(time, vref, 0.6, 0.01, start), tau * math.log(100), delta=2e-9)

    def test_late_excursion_counts(self):
        time = np.linspace(0, 100e-6, 1001)
        vref = np.full_like(time, 0.6)
        vref[800] = 0.5
        self.assertAlmostEqual(heldref.settle_time(time, vref, 0.6, 0.01, 0.0), time[801], delta=1e-12)

    def test_window_ends_at_stop(self):
        time = np.linspace(0, 100e-6, 1001)
        vref = np.where(time < 20e-6, 0.0, 0.6)
        vref[900:] = 0.7
        self.assertAlmostEqual(heldref.settle_time(time, vref, 0.6, 0.01, 0.0, 80e-6), time[200], delta=1e-12)
        with self.assertRaises(ValueError):
            heldref.settle_time(time, vref, 0.6, 0.01, 0.0)
        with self.assertRaises(ValueError):
            heldref.settle_time(time, vref, 0.6, 0.01, 50e-6, 40e-6)

    def test_never_settling_fails(self):
        time = np.linspace(0, 1e-3, 11)
        with self.assertRaises(ValueError):
            heldref.settle_time(time, np.zeros_like(time), 0.6, 0.01, 0.0)


class Drift(unittest.TestCase):
    def test_rate_is_scaled_to_the_duration(self):
        self.assertAlmostEqual(heldref.sleep_drift(1e-3, 0.6, 3e-3, 0.6000002, 10e-3), 1e-6, delta=1e-15)
        self.assertAlmostEqual(heldref.sleep_drift(1e-3, 0.6, 3e-3, 0.5999998, 10e-3), -1e-6, delta=1e-15)

    def test_bad_inputs_fail(self):
        for args in ((3e-3, 0.6, 1e-3, 0.6, 10e-3), (1e-3, 0.6, 1e-3, 0.6, 10e-3), (1e-3, 0.6, 3e-3, 0.6, 0),
                     (1e-3, math.nan, 3e-3, 0.6, 10e-3), (1e-3, 0.6, 3e-3, "x", 10e-3)):
            with self.assertRaises(ValueError):
                heldref.sleep_drift(*args)

    def test_frame_after_share_plus_drift_gives_the_limit(self):
        # Pre-wake values P[n+1] = k P[n] + (1 - k) V_in + d, with the drift d over the sleep after
        # each share. The deck reads P[0] and the value after the first share, W[1] = P[1] - d.
        k, v_in, d = 0.846, 0.6012, 4e-6
        values = [0.5990]
        for _ in range(400):
            values.append(k * values[-1] + (1 - k) * v_in + d)
        after_share = values[1] - d
        self.assertAlmostEqual(heldref.fixed_point(values[0], after_share + d, k), values[-1], delta=1e-12)
        self.assertGreater(abs(heldref.fixed_point(values[0], after_share, k) - values[-1]), 20e-6)


class ValueAt(unittest.TestCase):
    def test_interpolates_and_refuses_outside(self):
        time, value = np.array([0.0, 1.0, 3.0]), np.array([0.0, 1.0, 0.0])
        self.assertAlmostEqual(heldref.value_at(time, value, 2.0), 0.5, delta=1e-15)
        self.assertEqual(heldref.value_at(time, value, 3.0), 0.0)
        with self.assertRaises(ValueError):
            heldref.value_at(time, value, 3.5)
        with self.assertRaises(ValueError):
            heldref.value_at(time, value, -1.0)


class WakeTime(unittest.TestCase):
    def setUp(self):
        self.time = np.linspace(0, 200e-6, 2001)
        self.vref = np.where(self.time < 50e-6, 0.0, 0.6)

    def test_settled_wake(self):
        wake, settled = heldref.wake_time(self.time, self.vref, 0.6, 10e-6, 150e-6)
        self.assertAlmostEqual(wake, 40e-6, delta=1e-12)
        self.assertEqual(settled, 1)

    def test_unsettled_wake_is_the_whole_window(self):
        wake, settled = heldref.wake_time(self.time, self.vref, 0.65, 10e-6, 150e-6)
        self.assertAlmostEqual(wake, 140e-6, delta=1e-15)
        self.assertEqual(settled, 0)

    def test_empty_window_fails(self):
        for start, stop in ((300e-6, 400e-6), (100e-6, 90e-6), (100.01e-6, 100.02e-6), (100e-6, 250e-6)):
            with self.assertRaises(ValueError):
                heldref.wake_time(self.time, self.vref, 0.6, start, stop)


class Overshoot(unittest.TestCase):
    def setUp(self):
        self.time = np.linspace(0, 100e-6, 1001)

    def test_peak_above_from_below(self):
        vref = np.where(self.time < 20e-6, 0.0, 0.6)
        vref[300] = 0.63
        vref[400] = 0.55
        self.assertAlmostEqual(heldref.overshoot_pct(self.time, vref, 0.6, 0.0, 0.0, 100e-6), 5.0, delta=1e-9)

    def test_dip_below_from_above(self):
        vref = np.where(self.time < 20e-6, 1.8, 0.6)
        vref[300] = 0.57
        vref[400] = 0.66
        self.assertAlmostEqual(heldref.overshoot_pct(self.time, vref, 0.6, 1.8, 0.0, 100e-6), 5.0, delta=1e-9)

    def test_no_crossing_is_zero(self):
        vref = 0.6 * (1 - np.exp(-self.time / 10e-6))
        self.assertEqual(heldref.overshoot_pct(self.time, vref, 0.6, 0.0, 0.0, 100e-6), 0.0)
        self.assertEqual(heldref.overshoot_pct(self.time, 1.8 - vref * 2, 0.6, 1.8, 0.0, 100e-6), 0.0)

    def test_window_limits_the_peak(self):
        vref = np.full_like(self.time, 0.6)
        vref[900] = 0.7
        self.assertEqual(heldref.overshoot_pct(self.time, vref, 0.6, 0.0, 0.0, 80e-6), 0.0)

    def test_bad_inputs_fail(self):
        vref = np.full_like(self.time, 0.6)
        with self.assertRaises(ValueError):
            heldref.overshoot_pct(self.time, vref, 0.6, 0.6, 0.0, 100e-6)
        with self.assertRaises(ValueError):
            heldref.overshoot_pct(self.time, vref, 0.6, 0.0, 200e-6, 300e-6)
        with self.assertRaises(ValueError):
            heldref.overshoot_pct(self.time, vref, 0.6, 0.0, 50e-6, 300e-6)
        with self.assertRaises(ValueError):
            heldref.overshoot_pct(self.time, vref, 0.0, 0.6, 0.0, 100e-6)
        with self.assertRaises(ValueError):
            heldref.overshoot_pct(self.time, vref, math.nan, 0.0, 0.0, 100e-6)


class BoxTempcoSpan(unittest.TestCase):
    def test_only_the_specification_range(self):
        for temps in ([0, 27, 60], [10, 27, 70], [-40, 27, 125], [0, 27, 70, 85], [-10, 0, 27, 70]):
            with self.assertRaises(ValueError):
                heldref.box_tempco_ppm(temps, [0.6 + 1e-4 * i for i in range(len(temps))])

    def test_repeated_temperature_fails(self):
        with self.assertRaises(ValueError):
            heldref.box_tempco_ppm([0, 27, 27, 70], [0.6, 0.601, 0.602, 0.6])

    def test_box_over_seventy_degrees(self):
        temps = [0, 10, 20, 27, 40, 50, 60, 70]
        values = [0.6000, 0.6004, 0.6006, 0.6007, 0.6006, 0.6004, 0.6001, 0.5996]
        expected = (0.6007 - 0.5996) / (0.6007 * 70) * 1e6
        self.assertAlmostEqual(heldref.box_tempco_ppm(temps, values), expected, places=9)


class Files(unittest.TestCase):
    def test_duplicate_key_fails(self):
        with self.assertRaises(ValueError):
            heldref.read_values(CASES / "frames_twice.txt", ["cs", "ch"])

    def test_names_with_plot_prefixes_are_missing(self):
        with self.assertRaises(ValueError):
            heldref.read_values(CASES / "frames_plots.txt", ["cs", "ch", "t_edge"])

    def test_non_finite_value_fails(self):
        with self.assertRaises(ValueError):
            heldref.read_values(CASES / "frames_nan.txt", ["cs", "ch"])

    def test_missing_or_garbled_values_fail(self):
        folder = Path(tempfile.mkdtemp())
        for text, names in (("v_prev = 0.6\nv_last = 0.6\n", ["v_prev", "v_last", "cs"]),
                            ("v_prev = 0.6\nv_last = abc\n", ["v_prev", "v_last"]),
                            ("v_prev 0.6\n", ["v_prev"]),
                            ("v_prev = 0.6 V\n", ["v_prev"])):
            (folder / "frames.txt").write_text(text)
            with self.assertRaises(ValueError):
                heldref.read_values(folder / "frames.txt", names)

    def test_garbled_waveform_fails(self):
        for name in ("vref_cut.txt", "vref_garbled.txt", "vref_two_vectors.txt", "vref_empty.txt",
                     "vref_nan.txt", "vref_time_back.txt"):
            with self.subTest(name=name), self.assertRaises(ValueError):
                heldref.read_waveform(CASES / name)


def refresh_case(folder, v_in=0.6012, k=10 / 11.8, rate=1e-4, level=0.0, peak=0.0):
    """A refresh run as the deck writes it, from a model of the frames.

    The first refresh drives VREF from its starting level to v_first from E1 + 45.8 us with a
    5 us time constant, plus a bump of height peak 30 us later. VREF then drifts at rate in
    sleep, and the first regular share moves it to k VREF + (1 - k) v_in at E331. The late release
    repeats the first refresh from its E1, one cycle after its uncounted edge.
    """
    t_edge = 20e-6
    times = {
        "t_edge": t_edge, "t_e2": t_edge + PERIOD, "t_refresh_end": t_edge + 6 * PERIOD,
        "t_sleep": t_edge + 5 * PERIOD + 1e-6, "t_prev": t_edge + 327 * PERIOD - 0.2e-6,
        "t_share": t_edge + 330 * PERIOD + 1e-6, "t_next": t_edge + 655 * PERIOD - 0.2e-6,
        "t_probe": t_edge + 330 * PERIOD + 20e-6, "t_edge_late": t_edge + 340 * PERIOD,
    }
    times["t_e2_late"] = times["t_edge_late"] + 2 * PERIOD
    times["t_refresh_end_late"] = times["t_edge_late"] + 7 * PERIOD
    times["t_end_late"] = times["t_edge_late"] + 9 * PERIOD
    supply = 1.8
    start = level * supply
    v_first = 0.6010

    def refresh(time, edge):
        drive = time - (edge + 45.8e-6)
        shape = np.where(drive < 0, 0.0, 1 - np.exp(-np.clip(drive, 0, None) / 5e-6))
        bump = peak * np.exp(-(((time - (edge + 75.8e-6)) / 1e-6) ** 2))
        return start + (v_first - start) * shape + bump

    time = np.concatenate([np.arange(0, 400e-6, 0.1e-6), np.arange(400e-6, 10.2e-3, 1e-6)])
    time = np.concatenate([time, times["t_edge_late"] - 1e-6 + np.arange(0, 9.5 * PERIOD, 0.1e-6)])
    vref = refresh(time, t_edge)
    shared_at = t_edge + 330 * PERIOD
    before = v_first + rate * (shared_at - (t_edge + 5 * PERIOD))
    after = k * before + (1 - k) * v_in
    sleep = (time >= t_edge + 5 * PERIOD) & (time < shared_at)
    vref[sleep] = v_first + rate * (time[sleep] - (t_edge + 5 * PERIOD))
    later = time >= shared_at
    vref[later] = after + rate * (time[later] - shared_at)
    late = time >= times["t_edge_late"] - 2e-6
    vref[late] = refresh(time[late], times["t_edge_late"] + PERIOD)

    values = {"cs": 10e-12 * (1 - k) / k, "ch": 10e-12, "supply": supply, "start_level": level,
              "start_v": start, "start_late_v": start, "t_samp": times["t_e2"] + 7e-9,
              "t_samp_late": times["t_e2_late"] + 7e-9, **times}
    with open(os.path.join(folder, "frames.txt"), "w") as handle:
        handle.writelines(f"{name} = {value:.10e}\n" for name, value in values.items())
    np.savetxt(os.path.join(folder, "vref.txt"), np.column_stack([time, vref]), fmt="%.10e")

    # the limit of the pre-wake values, taken over many frames of the same model
    held = v_first + rate * (times["t_prev"] - (t_edge + 5 * PERIOD))
    for _ in range(2000):
        held = k * (held + rate * (shared_at - times["t_prev"])) + (1 - k) * v_in + rate * (times["t_next"] - shared_at)
    return held, time, vref, times


class RefreshFigures(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def test_held_value_and_wake(self):
        held, _, _, _ = refresh_case(self.folder)
        figures = heldref.refresh_figures(self.folder)
        self.assertAlmostEqual(figures["vref_v"], held, delta=1e-12)
        self.assertAlmostEqual(figures["share_k"], 10 / 11.8, delta=1e-9)
        # VREF stays within 1% once 0.601 (1 - exp(-x / 5 us)) reaches 0.99 of the held value
        settle = 45.8e-6 - 5e-6 * math.log(1 - 0.99 * held / 0.6010)
        self.assertAlmostEqual(figures["wake_us"], settle * 1e6, delta=0.11)
        self.assertEqual(figures["wake_settled"], 1)
        self.assertEqual(figures["overshoot_pct"], 0.0)

    def test_overshoot_from_0_v(self):
        held, time, vref, times = refresh_case(self.folder, peak=0.012)
        figures = heldref.refresh_figures(self.folder)
        window = (time >= times["t_edge"]) & (time <= times["t_refresh_end"])
        self.assertAlmostEqual(figures["overshoot_pct"], (vref[window].max() - held) / held * 100, delta=1e-9)
        self.assertGreater(figures["overshoot_pct"], 1.5)

    def test_late_release_is_timed_from_the_uncounted_edge(self):
        refresh_case(self.folder)
        figures = heldref.refresh_figures(self.folder)
        self.assertAlmostEqual(figures["wake_late_us"], figures["wake_us"] + PERIOD * 1e6, delta=0.11)
        self.assertEqual(figures["wake_late_settled"], 1)

    def test_start_at_vdd_counts_the_dip(self):
        held, time, vref, times = refresh_case(self.folder, level=1.0, peak=-0.04)
        figures = heldref.refresh_figures(self.folder)
        window = (time >= times["t_edge"]) & (time <= times["t_refresh_end"])
        self.assertAlmostEqual(figures["overshoot_pct"], (held - vref[window].min()) / held * 100, delta=1e-9)
        self.assertGreater(figures["overshoot_pct"], 2.0)

    def test_unsettled_wake_is_the_whole_window(self):
        refresh_case(self.folder, v_in=0.65)
        figures = heldref.refresh_figures(self.folder)
        values = heldref.read_values(os.path.join(self.folder, "frames.txt"), ["t_edge", "t_probe"])
        self.assertEqual(figures["wake_settled"], 0)
        self.assertAlmostEqual(figures["wake_us"], (values["t_probe"] - values["t_edge"]) * 1e6, delta=1e-6)

    def edit(self, name, value):
        path = os.path.join(self.folder, "frames.txt")
        with open(path) as handle:
            lines = handle.read().splitlines()
        with open(path, "w") as handle:
            handle.writelines(f"{name} = {value}\n" if line.startswith(f"{name} =") else line + "\n" for line in lines)

    def test_release_not_at_its_level_fails(self):
        refresh_case(self.folder)
        self.edit("start_v", 0.11)
        with self.assertRaises(ValueError):
            heldref.refresh_figures(self.folder)

    def test_counted_edge_at_a_late_release_fails(self):
        refresh_case(self.folder)
        values = heldref.read_values(os.path.join(self.folder, "frames.txt"), ["t_e2_late"])
        self.edit("t_samp_late", values["t_e2_late"] - PERIOD)
        with self.assertRaises(ValueError):
            heldref.refresh_figures(self.folder)

    def test_wake_window_outside_the_waveform_fails(self):
        refresh_case(self.folder)
        self.edit("t_end_late", 20e-3)
        self.edit("t_edge_late", 19e-3)
        with self.assertRaises(ValueError):
            heldref.refresh_figures(self.folder)

    def test_missing_waveform_fails(self):
        refresh_case(self.folder)
        os.remove(os.path.join(self.folder, "vref.txt"))
        with self.assertRaises(OSError):
            heldref.refresh_figures(self.folder)


if __name__ == "__main__":
    unittest.main()
