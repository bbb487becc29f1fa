"""Held-reference figures from a refresh run: the recursion's fixed point, the wake time and the overshoot."""

import math
import os
import sys

import numpy as np

TEMPCO_RANGE = (0.0, 70.0)
WAKE_TOLERANCE = 0.01
START_TOLERANCE_V = 1e-3
EDGE_TOLERANCE_S = 0.5e-6


def share_ratio(cs, ch):
    """Share of the remaining error that each frame keeps, k = Ch / (Cs + Ch)."""
    cs, ch = float(cs), float(ch)
    if not (cs > 0 and ch > 0):
        raise ValueError(f"capacitances must be positive, got Cs={cs} Ch={ch}")
    return ch / (cs + ch)


def fixed_point(v_prev, v_last, k):
    """V_inf of V[n+1] = k V[n] + (1 - k) V_in, from two successive frame values.

    V_inf = V[n] + (V[n] - V[n-1]) k / (1 - k)
    """
    v_prev, v_last, k = float(v_prev), float(v_last), float(k)
    if not all(map(math.isfinite, (v_prev, v_last, k))):
        raise ValueError("frame values and k must be finite numbers")
    if not 0 < k < 1:
        raise ValueError(f"k must lie strictly between 0 and 1, got {k}")
    return v_last + (v_last - v_prev) * k / (1 - k)


def box_tempco_ppm(temps, values, t_nominal=27):
    """Box tempco in ppm/C over 0 to 70 C, the spread of values divided by 70 C and by the value at t_nominal.

    The specification defines the box over exactly that range, so temperatures that start or end
    elsewhere, or repeat, are refused rather than scaled to another span.
    """
    temps, values = list(map(float, temps)), list(map(float, values))
    if len(temps) != len(values) or len(temps) < 2:
        raise ValueError("need two or more temperatures, one value each")
    if not all(map(math.isfinite, temps + values)):
        raise ValueError("temperatures and values must be finite numbers")
    if len(set(temps)) != len(temps):
        raise ValueError("a temperature is given twice")
    low, high = TEMPCO_RANGE
    if min(temps) != low or max(temps) != high:
        raise ValueError(f"the box runs from {low:g} to {high:g} C, got {min(temps):g} to {max(temps):g} C")
    if t_nominal not in temps:
        raise ValueError(f"no value at the nominal {t_nominal} C")
    nominal = values[temps.index(t_nominal)]
    if nominal == 0:
        raise ValueError("the value at the nominal temperature is zero")
    return (max(values) - min(values)) / (abs(nominal) * (high - low)) * 1e6


def spread_mv(values):
    """Largest minus smallest of the values, in mV."""
    values = list(map(float, values))
    if len(values) < 2 or not all(map(math.isfinite, values)):
        raise ValueError("need two or more finite values")
    return (max(values) - min(values)) * 1e3


def sleep_drift(t_from, v_from, t_to, v_to, duration):
    """Change of a held value over duration, at the mean rate it had from t_from to t_to."""
    t_from, v_from, t_to, v_to, duration = map(float, (t_from, v_from, t_to, v_to, duration))
    if not all(map(math.isfinite, (t_from, v_from, t_to, v_to, duration))):
        raise ValueError("times and values must be finite numbers")
    if not t_to > t_from or not duration > 0:
        raise ValueError(f"need t_to after t_from and a positive duration, got {t_from}, {t_to}, {duration}")
    return (v_to - v_from) / (t_to - t_from) * duration


def checked_waveform(time, value):
    """time and value as float arrays, refused unless equal, finite, two points or more, in time order."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ValueError("time and value must be equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("waveform holds a non-finite point")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not decrease")
    return time, value


def settle_time(time, value, target, tolerance, start, stop=None):
    """Time after start from which value stays within tolerance (a fraction) of target, up to stop.

    With no stop, the window runs to the end of the waveform.
    """
    time, value = checked_waveform(time, value)
    if not time[0] <= start < time[-1]:
        raise ValueError(f"start {start} lies outside the waveform")
    if stop is None:
        stop = time[-1]
    if not start < stop <= time[-1]:
        raise ValueError(f"stop {stop} must lie after start {start} and within the waveform")
    window = (time >= start) & (time <= stop)
    outside = np.abs(value[window] - target) > tolerance * abs(target)
    if not outside.any():
        return 0.0
    last = np.flatnonzero(outside)[-1]
    times = time[window]
    if last == times.size - 1:
        raise ValueError("waveform never settles within the tolerance")
    return times[last + 1] - start


def window_of(time, value, start, stop):
    """The points of a checked waveform in start..stop, refused unless the window lies within it and holds two or more."""
    window = value[(time >= start) & (time <= stop)]
    if not time[0] <= start < stop <= time[-1] or window.size < 2:
        raise ValueError(f"the window {start} to {stop} is not within the waveform or holds under two points")
    return window


def wake_time(time, value, target, start, stop):
    """Wake time and 1 when value settles within 1% of target in start..stop, else the window and 0.

    The window's last point decides, so an unsettled wake gives a bound that misses any limit
    shorter than the window.
    """
    time, value = checked_waveform(time, value)
    window = window_of(time, value, start, stop)
    if abs(window[-1] - target) > WAKE_TOLERANCE * abs(target):
        return stop - start, 0
    return settle_time(time, value, target, WAKE_TOLERANCE, start, stop), 1


def overshoot_pct(time, value, target, start_value, start, stop):
    """Largest excursion of value beyond target in start..stop, in percent of target.

    Only the side away from start_value counts, so a value that started below target is judged
    above it and one that started above is judged below it. A value that never crosses gives 0.
    """
    time, value = checked_waveform(time, value)
    target, start_value = float(target), float(start_value)
    if not (math.isfinite(target) and math.isfinite(start_value)) or target == 0:
        raise ValueError(f"target {target} and start value {start_value} must be finite, target non-zero")
    if start_value == target:
        raise ValueError("a value that starts at its target has no far side")
    window = window_of(time, value, start, stop)
    side = 1.0 if target > start_value else -1.0
    beyond = float(np.max(side * (window - target)))
    return max(beyond, 0.0) / abs(target) * 100


def value_at(time, value, at):
    """value at time at, interpolated between the two points around it, as ngspice's find at does."""
    time, value = checked_waveform(time, value)
    at = float(at)
    if not time[0] <= at <= time[-1]:
        raise ValueError(f"{at} lies outside the waveform ({time[0]} to {time[-1]})")
    return float(np.interp(at, time, value))


def read_values(path, names):
    """Named numbers from lines of 'name = number'; every name must appear exactly once."""
    found = {}
    with open(path) as handle:
        for line in handle:
            if not line.strip():
                continue
            key, sep, text = line.partition("=")
            key = key.strip()
            if not sep or not key:
                raise ValueError(f"{path}: unreadable line {line.strip()!r}")
            if key in found:
                raise ValueError(f"{path}: {key} given twice")
            found[key] = float(text)
            if not math.isfinite(found[key]):
                raise ValueError(f"{path}: {key} is not a finite number")
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    return {name: found[name] for name in names}


def read_waveform(path):
    """Two columns of time and voltage, as ngspice's wrdata writes them."""
    if os.path.getsize(path) == 0:
        raise ValueError(f"{path}: empty")
    data = np.loadtxt(path, ndmin=2)
    if data.ndim != 2 or data.shape[1] != 2 or data.shape[0] < 2:
        raise ValueError(f"{path}: expected two columns of time and voltage")
    try:
        return checked_waveform(data[:, 0], data[:, 1])
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None


FRAME_NAMES = [
    "cs", "ch", "t_sleep", "t_prev", "t_share", "t_next",
    "supply", "start_level", "t_edge", "t_e2", "t_refresh_end", "t_probe", "start_v", "t_samp",
    "t_edge_late", "t_e2_late", "t_refresh_end_late", "t_end_late", "start_late_v", "t_samp_late",
]


def check_release(values, case, start_level):
    """Refuse a release whose VREF did not start at its level or whose SAMP missed its E2."""
    suffix = f"_{case}" if case else ""
    start = values[f"start{suffix}_v"]
    if abs(start - start_level) > START_TOLERANCE_V:
        raise ValueError(f"VREF is {start} V at the release{suffix}, not {start_level} V")
    seen, expected = values[f"t_samp{suffix}"], values[f"t_e2{suffix}"]
    if abs(seen - expected) > EDGE_TOLERANCE_S:
        raise ValueError(f"SAMP closed at {seen} s after the release{suffix}, not at its E2 ({expected} s)")


def refresh_figures(folder):
    """Held VREF, and the wake and overshoot of each release, from the files the refresh deck writes.

    The held value is the fixed point of the recursion from VREF before the first regular wake
    and the value the first regular frame leaves before the next wake, which is VREF after its
    share plus the drift of a sleep. The drift is measured over the first sleep and scaled to
    the regular sleep's length.
    """
    values = read_values(os.path.join(folder, "frames.txt"), FRAME_NAMES)
    level = values["start_level"] * values["supply"]
    check_release(values, "", level)
    check_release(values, "late", level)

    time, vref = read_waveform(os.path.join(folder, "vref.txt"))
    v_sleep, v_prev, v_share = (value_at(time, vref, values[name]) for name in ("t_sleep", "t_prev", "t_share"))
    k = share_ratio(values["cs"], values["ch"])
    drift = sleep_drift(values["t_sleep"], v_sleep, values["t_prev"], v_prev, values["t_next"] - values["t_share"])
    v_held = fixed_point(v_prev, v_share + drift, k)
    figures = {"vref_v": v_held, "share_k": k, "drift_uv": drift * 1e6}
    cases = [("", "t_probe"), ("_late", "t_end_late")]
    for suffix, end in cases:
        edge = values[f"t_edge{suffix}"]
        wake, settled = wake_time(time, vref, v_held, edge, values[end])
        figures[f"wake{suffix}_us"] = wake * 1e6
        figures[f"wake{suffix}_settled"] = settled
        figures[f"overshoot{suffix}_pct"] = overshoot_pct(
            time, vref, v_held, values[f"start{suffix}_v"], edge, values[f"t_refresh_end{suffix}"])
    return figures


def main(argv):
    if len(argv) != 2 or argv[1] != "refresh":
        raise SystemExit("usage: python3 -m erdo.heldref refresh  (reads $SIGNOFF_DIR)")
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    for name, value in refresh_figures(folder).items():
        print(f"{name} = {value:.9g}")


if __name__ == "__main__":
    main(sys.argv)
