"""Test stand-in for ngspice -b point.sp: writes point.log, frames.txt and vref.txt as FAKE_NGSPICE says.

VREF comes out of the first refresh 1.2 mV short of its held value, keeps that level through
the sleep and takes (1 - k) of the remainder at the first regular share, so the refresh bench's
fixed point gives the held value exactly. The held value moves 10 uV/C and 1 mV/V about 0.606 V.
"""

import os
import re
import sys

mode = os.environ.get("FAKE_NGSPICE", "good")
deck = open(sys.argv[-1]).read()
temp = float(re.search(r"^\.temp (\S+)", deck, re.M).group(1))
vdd = float(re.search(r"^\.param vdd=(\S+)", deck, re.M).group(1))

period, t_clock = 1 / 32768, 20e-6
held = 0.606 + 10e-6 * (temp - 27) + 1e-3 * (vdd - 1.8)
cs, ch = 2e-12, 10e-12
k = ch / (cs + ch)
v_prev = held - 1.2e-3
v_share = k * v_prev + (1 - k) * held

t_share = t_clock + 330.5 * period + 1e-6
t_edge_late = t_clock + 340 * period
frames = {
    "cs": cs, "ch": ch, "t_sleep": t_clock + 5 * period + 1e-6, "t_prev": t_clock + 327 * period - 0.2e-6,
    "t_share": t_share, "t_next": t_clock + 655 * period - 0.2e-6, "supply": vdd, "start_level": 0,
    "t_edge": t_clock, "t_e2": t_clock + period, "t_refresh_end": t_clock + 6 * period,
    "t_probe": t_share + 19e-6, "start_v": 0.0, "t_samp": t_clock + period,
    "t_edge_late": t_edge_late, "t_e2_late": t_edge_late + 2 * period,
    "t_refresh_end_late": t_edge_late + 7 * period, "t_end_late": t_edge_late + 9 * period,
    "start_late_v": 0.0, "t_samp_late": t_edge_late + 2 * period,
}
if mode == "garbled" and temp == 40:
    frames["cs"] = "abc"
if mode == "nan" and temp == 40:
    frames["ch"] = "nan"

# VREF: released from 0 V, the first refresh, the sleep, the first regular share, a power-down
# that pulls it back to 0 V, and the late release
share_at = t_clock + 330.25 * period
down_at = t_share + 51e-6
late_at = t_edge_late + 5e-9
vref = [(0, 0.0), (t_clock - 1e-6, 0.0), (t_clock + 60e-6, v_prev), (share_at, v_prev),
        (share_at + 1e-6, v_share), (down_at, v_share), (down_at + 1e-6, 0.0), (late_at, 0.0),
        (late_at + 60e-6, v_share), (t_edge_late + 9 * period + 1e-6, v_share)]

print("Circuit: * Erdo V-infinity point")
if mode == "error" and temp == 40:
    print("Error: measure  cs  (FIND) : out of interval")
if not (mode == "missing" and temp == 40):
    with open("frames.txt", "w") as handle:
        for name, value in frames.items():
            if not (mode == "short" and temp == 40 and name == "ch"):
                handle.write(f"{name} = {value}\n")
    corners = [time for time, _ in vref]
    times = sorted(set(corners) | {step * 1e-6 for step in range(int(corners[-1] * 1e6))})
    with open("vref.txt", "w") as handle:
        for time in times:
            after = next(index for index, corner in enumerate(corners) if corner >= time)
            (t0, v0), (t1, v1) = vref[max(after - 1, 0)], vref[after]
            value = v1 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
            handle.write(f" {time:.10e} {value:.10e}\n")
sys.exit(1 if mode == "exit" and temp == 40 else 0)
