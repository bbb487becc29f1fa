"""Noise held by the sample-and-share recursion, after "The noise a clock does not make"."""

import math

import numpy as np
from scipy.signal import lfilter

BOLTZMANN = 1.380649e-23


def ratio(cs, ch):
    """a = Cs / Ch."""
    cs, ch = float(cs), float(ch)
    if not (cs > 0 and ch > 0):
        raise ValueError(f"capacitances must be positive, got Cs={cs} Ch={ch}")
    return cs / ch


def pole(a):
    """p = 1 / (1 + a), the share of VREF that a frame keeps."""
    if not a > 0:
        raise ValueError(f"a must be positive, got {a}")
    return 1 / (1 + a)


def kelvin(celsius):
    return float(celsius) + 273.15


def checked_temperature(temperature):
    if not temperature > 0:
        raise ValueError(f"temperature must be positive in K, got {temperature}")
    return float(temperature)


# one frame, v[n+1] = p v[n] + (1 - p) (v_in + n1) + delta

def sample_variance(temperature, cs):
    """var(n1) = kT / Cs, left on Cs as the sample switch opens."""
    return BOLTZMANN * checked_temperature(temperature) / float(cs)


def share_variance(temperature, cs, ch):
    """var(delta) = kT a / ((1 + a) Ch), the charge kT Cs Ch / (Cs + Ch) of the share switch seen on Ch."""
    a = ratio(cs, ch)
    return BOLTZMANN * checked_temperature(temperature) * a / ((1 + a) * ch)


# stationary variance of the recursion

def held_variance(temperature, ch):
    """kT / Ch, whatever a and the clock."""
    return BOLTZMANN * checked_temperature(temperature) / float(ch)


def sampled_part(a):
    """Share of kT / Ch that comes from the sample switch, 1 / (2 + a)."""
    pole(a)
    return 1 / (2 + a)


def shared_part(a):
    """Share of kT / Ch that comes from the share switch, (1 + a) / (2 + a)."""
    pole(a)
    return (1 + a) / (2 + a)


def white_gain(a):
    """Held variance over the variance of a white input sampled each frame, (1 - p)^2 / (1 - p^2) = a / (2 + a)."""
    p = pole(a)
    return (1 - p) ** 2 / (1 - p * p)


def frame_gain(frequency, a, frame_rate):
    """|H|^2 of H(z) = (1 - p) / (1 - p z^-1) at the frame rate, for an input at frequency before sampling."""
    p = pole(a)
    theta = 2 * np.pi * np.asarray(frequency, float) / frame_rate
    return (1 - p) ** 2 / (1 - 2 * p * np.cos(theta) + p * p)


def frame_gain_integral(f_from, f_to, a, frame_rate):
    """Integral of frame_gain from f_from to f_to, in closed form.

    The antiderivative of 1 / (1 - 2p cos t + p^2) is 2 / (1 - p^2) atan((1 + p) / (1 - p) tan(t / 2)),
    which jumps by pi every period, so each angle is folded into (-pi, pi] and its whole periods added back.
    """
    p = pole(a)
    steep = (1 + p) / (1 - p)

    def antiderivative(frequency):
        theta = 2 * np.pi * np.asarray(frequency, float) / frame_rate
        periods = np.round(theta / (2 * np.pi))
        folded = theta - 2 * np.pi * periods
        return 2 / (1 - p * p) * (np.arctan(steep * np.tan(folded / 2)) + np.pi * periods)

    scale = (1 - p) ** 2 * frame_rate / (2 * np.pi)
    return scale * (antiderivative(f_to) - antiderivative(f_from))


# seeded run of the recursion

def run(a, sample_var, share_var, frames, seed, input_var=0.0):
    """Held values of a seeded run, the first 20 time constants dropped.

    sample_var and input_var enter through (1 - p) as n1 and v_in, share_var directly as delta.
    """
    p = pole(a)
    if frames < 100 or min(sample_var, share_var, input_var) < 0:
        raise ValueError("need 100 frames or more and variances of zero or more")
    settle = int(math.ceil(20 / (1 - p)))
    generator = np.random.default_rng(seed)
    size = settle + frames
    n1 = generator.standard_normal(size) * math.sqrt(sample_var)
    delta = generator.standard_normal(size) * math.sqrt(share_var)
    v_in = generator.standard_normal(size) * math.sqrt(input_var)
    drive = (1 - p) * (v_in + n1) + delta
    held = lfilter([1.0], [1.0, -p], drive)
    return held[settle:]


def variance_error(variance, a, frames):
    """Standard error of a sample variance of a first-order recursion, sqrt(2 / n (1 + p^2) / (1 - p^2)) times the variance."""
    p = pole(a)
    return variance * math.sqrt(2 / frames * (1 + p * p) / (1 - p * p))
