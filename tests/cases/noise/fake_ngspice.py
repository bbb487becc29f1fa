"""Test stand-in for ngspice -b parts.sp, sample.sp and core.sp: writes the files the noise decks write, as FAKE_NGSPICE says.

The core's VBUF density is a white 1 uV/rtHz under a single pole at 1 kHz. The sample network is a
single pole at 2.7 kHz as simulated, with a resistor coefficient of 0.9, so 3 kHz in fact.
"""

import math
import os
import re
import sys

mode = os.environ.get("FAKE_NGSPICE", "good")
deck = os.path.basename(sys.argv[-1])
temp = float(re.search(r"^\.temp (\S+)", open(deck).read(), re.M).group(1))
four_kt = 4 * 1.380649e-23 * (temp + 273.15)
WHITE, POLE = 1e-6, 1e3
SAMPLE_POLE, COEFFICIENT = 2.7e3, 0.9

print("Circuit: * stand-in")
if deck == "parts.sp":
    kinds = re.findall(r"^\* (\S+)$", open("resistors.spice").read(), re.M)
    values = {}
    for index, kind in enumerate(kinds, start=1):
        resistance = 48760.0 if kind.endswith("high_po") else 315446.0
        values[f"r{index}"] = resistance
        if kind.endswith("xhigh_po"):
            values[f"raw{index}"] = 1.82e-9
            values[f"fix{index}"] = math.sqrt(four_kt * resistance) * (0.5 if mode == "fix_short" else 1)
        else:
            values[f"raw{index}"] = math.sqrt(four_kt * resistance)
    with open("resistors.txt", "w") as handle:
        handle.writelines(f"{name} = {value}\n" for name, value in values.items())
    with open("capacitance.txt", "w") as handle:
        handle.write("ch_f = 1.15e-11\ncs_f = 2.1e-12\n")
elif deck == "sample.sp":
    with open("coefficient.txt", "w") as handle:
        handle.write(f"tc_res = {COEFFICIENT}\n")
    if mode != "sample_missing":
        pole = {"sample_flat": 1e12}.get(mode, SAMPLE_POLE)
        level = 0.5 if mode == "sample_low" else 1.0
        with open("sample_response.txt", "w") as handle:
            for step in range(241):
                frequency = 0.01 * 10 ** (step / 20)
                handle.write(f" {frequency:.8e}  {level / math.sqrt(1 + (frequency / pole) ** 2):.8e}\n")
elif deck == "core.sp":
    if mode == "vbg":
        print("error: the bandgap sits at VBG = 0.21 V, not near 0.600 V")
        sys.exit(1)
    if mode == "error":
        print("Error: RHS \"onoise_spectrum\" invalid")
    with open("working_point.txt", "w") as handle:
        handle.write("vbg_v = 0.5999\nvbn_v = 0.554\nvbuf_v = 0.6003\n")
    bodies = len(re.findall(r"^alter rloop", open("body_loops.ctl").read(), re.M))
    with open("bodies.txt", "w") as handle:
        handle.writelines(f"body{index} = 1e6\n" for index in range(1, bodies + 1))
    with open("vbuf_total.txt", "w") as handle:
        handle.write(f"onoise_total = {WHITE * math.sqrt(POLE * math.pi / 2)}\n")
    if mode != "missing":
        with open("vbuf_density.txt", "w") as handle:
            for step in range(201):
                frequency = 0.1 * 10 ** (step / 20)
                density = WHITE / math.sqrt(1 + (frequency / POLE) ** 2)
                text = "abc" if mode == "garbled" and step == 100 else f"{density:.6e}"
                handle.write(f" {frequency:.8e}  {text}\n")
