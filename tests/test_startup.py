import math
import os
import tempfile
import unittest

import numpy as np

from erdo import startup

VDD = 1.8
STEP = 0.1e-6
SPACING = 500e-6
FIRST_WAKE = 300e-6
LONG_PD = 250e-6
SHORT_PD = 2e-6
SAMPLE_AFTER = 40e-6
WAKE_LENGTH = 60e-6


def settle_of(tau):
    """Time for 0.6 (1 - exp(-t/tau)) to come within 0.5 mV of its value at SAMPLE_AFTER."""
    return -tau * math.log(0.5e-3 / 0.6 + math.exp(-SAMPLE_AFTER / tau))


def waveforms(taus, dips, vbg_at_sample=None):
    """Nine wakes in the deck's order: ramp, regular, long, regular, short x3, regular, short."""
    time = np.arange(0, FIRST_WAKE + 9 * SPACING, STEP)
    sig = {name: np.zeros_like(time) for name in startup.SIGNALS}
    sig["vref"][:] = 0.6
    short = [i for i, kind in enumerate(startup.KINDS) if kind == "short"]
    for i in range(9):
        t_wake = FIRST_WAKE + i * SPACING
        awake = (time >= t_wake) & (time < t_wake + WAKE_LENGTH)
        sig["en"][awake] = VDD
        sig["samp"][(time >= t_wake) & (time < t_wake + SAMPLE_AFTER)] = VDD
        sig["vbn"][awake] = 0.57
        sig["vbg"][awake] = 0.6
        sig["vbuf"][awake] = 0.6 * (1 - np.exp(-(time[awake] - t_wake) / taus[i]))
        if i == 0:
            sig["pd"][time < t_wake - 1e-6] = VDD
        elif i == 2:
            sig["pd"][(time >= t_wake - 1e-6 - LONG_PD) & (time < t_wake - 1e-6)] = VDD
        elif i in short:
            t_up = t_wake - 1e-6 - SHORT_PD
            sig["pd"][(time >= t_up) & (time < t_wake - 1e-6)] = VDD
            window = (time >= t_up + 1e-6) & (time < t_wake + 10e-6)
            sig["vref"][window] = 0.6 * (1 - dips[short.index(i)] / 100)
    if vbg_at_sample is not None:
        index, value = vbg_at_sample
        t_sample = FIRST_WAKE + index * SPACING + SAMPLE_AFTER
        sig["vbg"][(time > t_sample - 5e-6) & (time < t_sample + 5e-6)] = value
    return time, sig


class Crossings(unittest.TestCase):
    def test_interpolated_and_by_edge(self):
        time = np.array([0.0, 1.0, 2.0, 3.0])
        value = np.array([0.0, 1.0, 1.0, 0.0])
        np.testing.assert_allclose(startup.crossings(time, value, 0.25, True), [0.25])
        np.testing.assert_allclose(startup.crossings(time, value, 0.25, False), [2.75])


class Figures(unittest.TestCase):
    taus = [20e-6, 4e-6, 20e-6, 5e-6, 3e-6, 3e-6, 3e-6, 4.5e-6, 3e-6]

    def test_known_figures(self):
        time, sig = waveforms(self.taus, [0.05, 0.2, 0.1, 0.02])
        out = startup.figures(time, sig, VDD)
        self.assertEqual(out["missed"], 0)
        self.assertEqual(out["missed_short"], 0)
        self.assertAlmostEqual(out["settle_us"], settle_of(5e-6) * 1e6, delta=0.15)
        self.assertAlmostEqual(out["settle_first_us"], settle_of(20e-6) * 1e6, delta=0.15)
        self.assertAlmostEqual(out["dip_pct"], 0.2, places=6)
        self.assertAlmostEqual(out["dip_share_1us_pct"], 0.05, places=6)

    def test_worst_in_both_orders(self):
        taus = list(self.taus)
        taus[1], taus[3] = taus[3], taus[1]
        time, sig = waveforms(taus, [0.2, 0.05, 0.02, 0.1])
        out = startup.figures(time, sig, VDD)
        self.assertAlmostEqual(out["settle_us"], settle_of(5e-6) * 1e6, delta=0.15)
        self.assertAlmostEqual(out["dip_pct"], 0.2, places=6)

    def test_unequal_first_wakes(self):
        # First refreshes are wakes 1, 3, 5, 6, 7 and 9. The crossings fall half a step off the
        # grid, which moves a slow wake's figure by up to two steps.
        cases = {
            "long slowest": ([12e-6, 4e-6, 16e-6, 5e-6, 3e-6, 9e-6, 6e-6, 4.5e-6, 2e-6], 16e-6),
            "short in sleep slowest": ([12e-6, 4e-6, 7e-6, 5e-6, 3e-6, 9e-6, 14e-6, 4.5e-6, 2e-6], 14e-6),
            "last slowest": ([6e-6, 4e-6, 7e-6, 5e-6, 3e-6, 9e-6, 8e-6, 4.5e-6, 11e-6], 11e-6),
        }
        for name, (taus, slowest) in cases.items():
            with self.subTest(case=name):
                time, sig = waveforms(taus, [0.05, 0.2, 0.1, 0.02])
                out = startup.figures(time, sig, VDD)
                self.assertAlmostEqual(out["settle_first_us"], settle_of(slowest) * 1e6, delta=0.25)
                self.assertAlmostEqual(out["settle_us"], settle_of(5e-6) * 1e6, delta=0.25)
                for number, tau in enumerate(taus, start=1):
                    self.assertAlmostEqual(out[f"wake{number}_settle_us"], settle_of(tau) * 1e6, delta=0.25)

    def test_slow_regular_wake_stays_out_of_first(self):
        taus = [6e-6, 4e-6, 7e-6, 15e-6, 3e-6, 9e-6, 8e-6, 4.5e-6, 5e-6]
        time, sig = waveforms(taus, [0.05, 0.2, 0.1, 0.02])
        out = startup.figures(time, sig, VDD)
        self.assertAlmostEqual(out["settle_us"], settle_of(15e-6) * 1e6, delta=0.25)
        self.assertAlmostEqual(out["settle_first_us"], settle_of(9e-6) * 1e6, delta=0.25)

    def test_off_bandgap_counts(self):
        time, sig = waveforms(self.taus, [0.05, 0.2, 0.1, 0.02], vbg_at_sample=(3, 0.0))
        self.assertEqual(startup.figures(time, sig, VDD)["missed"], 1)
        time, sig = waveforms(self.taus, [0.05, 0.2, 0.1, 0.02], vbg_at_sample=(5, 0.0))
        out = startup.figures(time, sig, VDD)
        self.assertEqual((out["missed"], out["missed_short"]), (0, 1))

    def test_missing_wake_fails(self):
        time, sig = waveforms(self.taus, [0.05, 0.2, 0.1, 0.02])
        sig["en"][time > FIRST_WAKE + 8 * SPACING - 1e-6] = 0
        with self.assertRaises(ValueError):
            startup.figures(time, sig, VDD)


class Files(unittest.TestCase):
    def test_garbled_or_short_file_fails(self):
        folder = tempfile.mkdtemp()
        path = os.path.join(folder, "start.txt")
        with open(path, "w") as handle:
            handle.write("0 0 0 0\n1 1 1 1\n")
        with self.assertRaises(ValueError):
            startup.read_start(path)
        with open(path, "w") as handle:
            handle.write("0 abc\n")
        with self.assertRaises(ValueError):
            startup.read_start(path)
        with self.assertRaises(OSError):
            startup.read_start(os.path.join(folder, "missing.txt"))


if __name__ == "__main__":
    unittest.main()
