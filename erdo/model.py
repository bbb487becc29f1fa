"""Held VREF over temperature from the Banba core's equations, with every device parameter fitted to block benches."""

import math

import numpy as np
from scipy.optimize import brentq, least_squares

BOLTZMANN_OVER_Q = 1.380649e-23 / 1.602176634e-19
ZERO_C = 273.15
T_REFERENCE_C = 27.0

# design constants of erdo_bgr and erdo_sh
R1_STRIPS = 8
R2_STRIPS = 76
R3_STRIPS = 37
Q2_UNITS = 8
STRIP_LENGTH_UM = 14.48
STRIP_WIDTH_UM = 0.69
MIRROR_W_UM = 6
MIRROR_L_UM = 18

# bench conditions of the resistor chains (benches/model_devices.inc)
RES_LONG_STRIPS = R2_STRIPS
RES_DROP_V = 0.05
RES_LIFT_V = 0.7

PNP_NAMES = ["pnp_is0_a", "pnp_xti", "pnp_eg_ev", "pnp_n0", "pnp_n1_per_k", "pnp_n2_per_k2",
             "pnp_ise0_a", "pnp_xte", "pnp_ne", "pnp_ikf_a", "pnp_re_ohm"]
RES_NAMES = ["res_strip_ohm", "res_tc1_per_k", "res_tc2_per_k2", "res_head_ohm", "res_head_tc1_per_k",
             "res_head_tc2_per_k2", "res_lift_per_v"]
LOOP_NAMES = [f"{part}_c{order}" for part in ("amp_offset_v", "buf_offset_v", "mirror_b", "mirror_c")
              for order in range(3)]


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (np.asarray(temp_c, float) + ZERO_C)


# PNP, pnp_05v5_W0p68L0p68 diode-connected as in erdo_bgr
#
#   IE = IS(T) exp(Vj / (n(T) VT)) / qb  +  ISE(T) exp(Vj / (NE VT)),   Vj = VEB - RE IE
#   IS(T) = IS0 (T/T0)^XTI exp(-Eg/VT (1 - T/T0)),   ISE(T) = ISE0 (T/T0)^XTE exp(-Eg/(NE VT) (1 - T/T0))
#   n(T) = n0 (1 + n1 (T - T0) + n2 (T - T0)^2),   qb = (1 + sqrt(1 + 4 I_ideal / IKF)) / 2
#
# The first term is the transport current with its high-injection roll-off, the second the
# recombination part of the base current, which matters most at Q2's low current density.

def _pnp_terms(vj, temp_c, p):
    vt = thermal_voltage(temp_c)
    ratio = (np.asarray(temp_c, float) + ZERO_C) / (T_REFERENCE_C + ZERO_C)
    delta = np.asarray(temp_c, float) - T_REFERENCE_C
    n = p["pnp_n0"] * (1 + p["pnp_n1_per_k"] * delta + p["pnp_n2_per_k2"] * delta ** 2)
    ln_is = math.log(p["pnp_is0_a"]) + p["pnp_xti"] * np.log(ratio) - p["pnp_eg_ev"] / vt * (1 - ratio)
    ideal = np.exp(ln_is + vj / (n * vt))
    high_injection = (1 + np.sqrt(1 + 4 * ideal / p["pnp_ikf_a"])) / 2
    ln_ise = (math.log(p["pnp_ise0_a"]) + p["pnp_xte"] * np.log(ratio)
              - p["pnp_eg_ev"] / (p["pnp_ne"] * vt) * (1 - ratio))
    recombination = np.exp(ln_ise + vj / (p["pnp_ne"] * vt))
    return ideal / high_injection + recombination


def emitter_current(veb, temp_c, p, current):
    """IE from VEB, given the IE that sets the drop across RE (as measured, for the fit)."""
    return _pnp_terms(np.asarray(veb, float) - p["pnp_re_ohm"] * np.asarray(current, float), temp_c, p)


def emitter_voltage(current, temp_c, p):
    """VEB of one unit at emitter current IE."""
    current = float(current)
    if not current > 0:
        raise ValueError(f"emitter current must be positive, got {current}")
    junction = brentq(lambda vj: math.log(float(_pnp_terms(vj, temp_c, p)) / current), -0.5, 2.0, xtol=1e-12)
    return junction + p["pnp_re_ohm"] * current


def fit_pnp(temp_c, veb, current):
    """Fit the law above to a unit's VEB against IE; returns the parameters and the rms error in V."""
    temp_c, veb, current = (np.asarray(a, float) for a in (temp_c, veb, current))
    if not (temp_c.shape == veb.shape == current.shape) or temp_c.size < len(PNP_NAMES):
        raise ValueError("the PNP fit needs equal arrays with more points than parameters")
    if np.any(current <= 0) or len(np.unique(temp_c)) < 3:
        raise ValueError("the PNP fit needs positive currents at three temperatures or more")
    start = np.array([math.log(1.5e-18), 1.0, 1.2, 1.03, 0.0, 0.0, math.log(1e-16), 0.0, 1.5, math.log(3e-5), 100.0])
    scale = np.array([1, 0.5, 0.05, 0.01, 1e-5, 1e-7, 1, 0.5, 0.1, 1, 100])

    def unpack(x):
        values = dict(zip(PNP_NAMES, x))
        for name in ("pnp_is0_a", "pnp_ise0_a", "pnp_ikf_a"):
            values[name] = math.exp(values[name])
        return values

    vt = thermal_voltage(temp_c)
    result = least_squares(lambda x: np.log(emitter_current(veb, temp_c, unpack(x), current) / current) * vt,
                           start, x_scale=scale, xtol=1e-14, ftol=1e-14, max_nfev=20000)
    if not result.success:
        raise ValueError(f"the PNP fit did not converge: {result.message}")
    return unpack(result.x), float(np.sqrt(np.mean(result.fun ** 2)))


# res_xhigh_po, N strips as one kit device with the coefficient restored on the body
#
#   R(N, T, Vsum) = 2 Rhead(T) + N Rstrip(T) (1 + k Vsum)
#   Rstrip(T) = Rstrip27 (1 + tc1 (T - 27) + tc2 (T - 27)^2), and Rhead(T) alike
#
# Vsum is the sum of both terminals' voltages to the substrate, which the kit's body law uses.

def _quadratic(value, tc1, tc2, temp_c):
    delta = np.asarray(temp_c, float) - T_REFERENCE_C
    return value * (1 + tc1 * delta + tc2 * delta ** 2)


def resistance(strips, temp_c, vsum, p):
    strip = _quadratic(p["res_strip_ohm"], p["res_tc1_per_k"], p["res_tc2_per_k2"], temp_c)
    head = _quadratic(p["res_head_ohm"], p["res_head_tc1_per_k"], p["res_head_tc2_per_k2"], temp_c)
    return 2 * head + strips * strip * (1 + p["res_lift_per_v"] * vsum)


def fit_quadratic(temp_c, values):
    """value(27 C), tc1 and tc2 of value(T) = value27 (1 + tc1 (T - 27) + tc2 (T - 27)^2)."""
    temp_c, values = np.asarray(temp_c, float), np.asarray(values, float)
    if temp_c.shape != values.shape or len(np.unique(temp_c)) < 3:
        raise ValueError("a quadratic in temperature needs values at three temperatures or more")
    c2, c1, c0 = np.polyfit(temp_c - T_REFERENCE_C, values, 2)
    if c0 == 0:
        raise ValueError("the value at 27 C is zero")
    return c0, c1 / c0, c2 / c0


def fit_resistors(temp_c, short, long, lifted, long_strips=RES_LONG_STRIPS, drop=RES_DROP_V, lift=RES_LIFT_V):
    """Strip and head resistance over temperature, and the lift coefficient, from one strip and a long chain.

    short and long have one end on the substrate and drop across them, lifted is the long chain
    with its lower end at lift.
    """
    temp_c, short, long, lifted = (np.asarray(a, float) for a in (temp_c, short, long, lifted))
    if np.any(short <= 0) or np.any(long <= short) or np.any(lifted <= 0):
        raise ValueError("resistances must be positive and the long chain longer than one strip")
    vsum_low, vsum_high = drop, 2 * lift + drop
    lift_slope = (lifted - long) / (long_strips * (vsum_high - vsum_low))
    strip = (long - short) / (long_strips - 1) - lift_slope * vsum_low
    head = (short - strip - lift_slope * vsum_low) / 2
    lift_per_v = float(np.mean(lift_slope / strip))
    strip27, tc1, tc2 = fit_quadratic(temp_c, strip)
    head27, head_tc1, head_tc2 = fit_quadratic(temp_c, head)
    return {"res_strip_ohm": strip27, "res_tc1_per_k": tc1, "res_tc2_per_k2": tc2, "res_head_ohm": head27,
            "res_head_tc1_per_k": head_tc1, "res_head_tc2_per_k2": head_tc2, "res_lift_per_v": lift_per_v}


def fit_loop(temp_c, amp_offset, buf_offset, ratio_b, ratio_c):
    """Quadratics in temperature of x_amp's offset (VA - VB), x_buf's (VBUF - VBG) and the mirror's ratios."""
    params = {}
    for part, values in (("amp_offset_v", amp_offset), ("buf_offset_v", buf_offset),
                         ("mirror_b", ratio_b), ("mirror_c", ratio_c)):
        c2, c1, c0 = np.polyfit(np.asarray(temp_c, float) - T_REFERENCE_C, np.asarray(values, float), 2)
        params.update({f"{part}_c0": c0, f"{part}_c1": c1, f"{part}_c2": c2})
    return params


def loop_value(part, temp_c, p):
    delta = float(temp_c) - T_REFERENCE_C
    return p[f"{part}_c0"] + p[f"{part}_c1"] * delta + p[f"{part}_c2"] * delta ** 2


IDEAL_LOOP = {"amp_offset_v_c0": 0.0, "amp_offset_v_c1": 0.0, "amp_offset_v_c2": 0.0,
              "buf_offset_v_c0": 0.0, "buf_offset_v_c1": 0.0, "buf_offset_v_c2": 0.0,
              "mirror_b_c0": 1.0, "mirror_b_c1": 0.0, "mirror_b_c2": 0.0,
              "mirror_c_c0": 1.0, "mirror_c_c1": 0.0, "mirror_c_c2": 0.0}


# Banba core
#
#   branch A:  I = IE(VA) + VA/R2A                       (Q1, one unit)
#   branch B:  mB I = I_Q2 + VB/R2B,  VB = VEB(I_Q2/8) + I_Q2 R1
#   x_amp:     VA = VB + Vos
#   output:    VBG = mC I R3
#
# which gives VREF = (R3/R2)(VEB1 + (R2/R1) VT ln 8) for an ideal loop. The solve runs over Q1's
# current; the zero-current solution lies below the bracket.

def solve_core(temp_c, p):
    offset = loop_value("amp_offset_v", temp_c, p)
    ratio_b = loop_value("mirror_b", temp_c, p)
    ratio_c = loop_value("mirror_c", temp_c, p)

    def branches(q1_current):
        va = emitter_voltage(q1_current, temp_c, p)
        branch = q1_current + va / resistance(R2_STRIPS, temp_c, va, p)
        vb = va - offset
        q2_current = ratio_b * branch - vb / resistance(R2_STRIPS, temp_c, vb, p)
        return va, vb, branch, q2_current

    def mismatch(log_current):
        va, vb, branch, q2_current = branches(math.exp(log_current))
        if q2_current <= 0:
            return -1.0
        ve2 = emitter_voltage(q2_current / Q2_UNITS, temp_c, p)
        return vb - ve2 - q2_current * resistance(R1_STRIPS, temp_c, vb + ve2, p)

    log_current = brentq(mismatch, math.log(5e-9), math.log(5e-6), xtol=1e-13)
    va, vb, branch, q2_current = branches(math.exp(log_current))
    output = ratio_c * branch
    # R3's lift is linear in VBG, so VBG = I R3(VBG) solves in closed form
    body = output * R3_STRIPS * _quadratic(p["res_strip_ohm"], p["res_tc1_per_k"], p["res_tc2_per_k2"], temp_c)
    heads = output * 2 * _quadratic(p["res_head_ohm"], p["res_head_tc1_per_k"], p["res_head_tc2_per_k2"], temp_c)
    vbg = (body + heads) / (1 - body * p["res_lift_per_v"])
    return {"va": va, "vb": vb, "vbg": float(vbg), "branch": branch, "q1": math.exp(log_current),
            "q2": q2_current}


# sample and share
#
#   frame:  Vs = VBUF + q_sample/Cs,   V[n+1] = (Cs Vs + Ch V[n] + q_share)/(Cs + Ch) - d
#   held:   V_inf = VBUF + (q_sample + q_share)/Cs - d (Cs + Ch)/Cs
#
# V_inf is VREF just before a wake, as the transistors' benches read it; d is the droop of a
# sleep, positive when VREF falls, and Ch the whole hold node with its load.

def held_vref(vbuf, cs, ch, droop, q_sample, q_share):
    if not (cs > 0 and ch > 0):
        raise ValueError(f"capacitances must be positive, got Cs={cs} Ch={ch}")
    return vbuf + (q_sample + q_share) / cs - droop * (cs + ch) / cs


def frame_recursion(v_start, vbuf, cs, ch, droop, q_sample, q_share, frames):
    """VREF before each wake over a number of frames, from v_start."""
    values = [float(v_start)]
    sampled = vbuf + q_sample / cs
    for _ in range(frames):
        values.append((cs * sampled + ch * values[-1] + q_share) / (cs + ch) - droop)
    return values


def hold_value(name, temp_c, p):
    """A hold figure at temp_c, interpolated between the bench's temperatures (names NAME_t<T>c)."""
    points = sorted((float(key[len(name) + 2:-1].replace("p", ".")), value) for key, value in p.items()
                    if key.startswith(name + "_t") and key.endswith("c"))
    if len(points) < 2:
        raise ValueError(f"no table of {name} in the parameters")
    temps, values = zip(*points)
    if not temps[0] <= temp_c <= temps[-1]:
        raise ValueError(f"{temp_c} C lies outside the table of {name} ({temps[0]} to {temps[-1]} C)")
    return float(np.interp(temp_c, temps, values))


def held_point(temp_c, p):
    """The model's held VREF at temp_c, with the core's nodes and each term's share."""
    core = solve_core(temp_c, p)
    vbuf = core["vbg"] + loop_value("buf_offset_v", temp_c, p)
    cs, ch = hold_value("cs_f", temp_c, p), hold_value("ch_f", temp_c, p)
    droop = hold_value("droop_v", temp_c, p)
    q_sample, q_share = hold_value("sample_charge_c", temp_c, p), hold_value("share_charge_c", temp_c, p)
    core.update({"vbuf": vbuf, "vref": held_vref(vbuf, cs, ch, droop, q_sample, q_share),
                 "held_shift": -droop * (cs + ch) / cs, "switch_shift": (q_sample + q_share) / cs})
    return core


def temperature_label(temp_c):
    return f"t{temp_c:g}c".replace(".", "p")


# parameter file, one "name = number" a line

def write_parameters(path, params):
    with open(path, "w") as handle:
        for name, value in params.items():
            handle.write(f"{name} = {float(value):.12g}\n")


def read_parameters(path, required):
    """Every parameter in the file, refused if a line is unreadable, a name repeats, a value is not finite or a required name is missing."""
    found = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            key, sep, text = line.partition("=")
            key = key.strip()
            if not sep or not key or " " in key:
                raise ValueError(f"{path}:{number}: unreadable line {line.strip()!r}")
            if key in found:
                raise ValueError(f"{path}:{number}: {key} given twice")
            try:
                value = float(text)
            except ValueError:
                raise ValueError(f"{path}:{number}: {key} is not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: {key} is not finite")
            found[key] = value
    missing = [name for name in required if name not in found]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    return found
