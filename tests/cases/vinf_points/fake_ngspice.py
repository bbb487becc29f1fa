"""Test stand-in for ngspice -b point.sp: writes point.log and frames.txt as FAKE_NGSPICE says."""

import os
import re
import sys

mode = os.environ.get("FAKE_NGSPICE", "good")
deck = open(sys.argv[-1]).read()
temp = float(re.search(r"^\.temp (\S+)", deck, re.M).group(1))
vdd = float(re.search(r"^\.param vdd=(\S+)", deck, re.M).group(1))

# V_last moves 10 uV/C and 1 mV/V about 0.6 V, and the last frame keeps 0.2 mV to go.
v_last = 0.6 + 10e-6 * (temp - 27) + 1e-3 * (vdd - 1.8)
frames = {"v_prev": v_last - 0.2e-3 * 6, "v_last": v_last, "cs": 2e-12, "ch": 10e-12}
if mode == "garbled" and temp == 40:
    frames["cs"] = "abc"
if mode == "nan" and temp == 40:
    frames["ch"] = "nan"

print("Circuit: * Erdo V-infinity point")
if mode == "error" and temp == 40:
    print("Error: measure  v_last  (FIND) : out of interval")
if not (mode == "missing" and temp == 40):
    with open("frames.txt", "w") as handle:
        for name, value in frames.items():
            if not (mode == "short" and temp == 40 and name == "ch"):
                handle.write(f"{name} = {value}\n")
sys.exit(1 if mode == "exit" and temp == 40 else 0)
