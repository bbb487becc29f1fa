"""The model's held VREF over 0 to 70 C against the transistors' V-infinity at 0 and 70 C.

    python3 tools/model_bench.py

A command bench of signoff/erdo.toml. Block benches at the corner (benches/model_devices.inc,
model_sh.inc, model_switch.inc and model_loop.inc, each after $SIGNOFF_HEADER and
$SIGNOFF_NETLIST) give the PNP law, the resistors, the mirror, both amplifiers' offsets and the
hold network's droop and switch charge. They are fitted, written to $SIGNOFF_DIR/model_params.txt
and read back by the model (erdo/model.py), which solves the Banba core and the sample-and-share
recursion. The transistors' V-infinity comes from tools/vinf_points.py's point runner.

Every figure named model_* is the model's, vref_t*c_v are the transistors', and vref_err_mv is
the largest |model - transistors| over the points. The model's curve and the transistors' points
go to $SIGNOFF_DIR/model_curve.csv. Any failed run, error line or missing value fails the bench
(exit 1).
"""

import importlib.util
import os

# one thread for numpy's linear algebra too, as for every ngspice run
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from erdo import model  # noqa: E402
from erdo.heldref import box_tempco_ppm  # noqa: E402

POINT_TEMPS = [0, 70]
CURVE_TEMPS = list(range(0, 75, 5))
BLOCK_TEMPS = [0, 17.5, 35, 52.5, 70]
PNP_WINDOW_A = (3e-9, 1e-6)
WORKERS = 2
PARAMS_FILE = "model_params.txt"
CURVE_FILE = "model_curve.csv"
SENTINEL = 1e29
HOLD_NAMES = ["cs_f", "ch_f", "droop_v", "sample_charge_c", "share_charge_c"]


def load_vinf_points():
    spec = importlib.util.spec_from_file_location("vinf_points", os.path.join(ROOT, "tools", "vinf_points.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


vinf_points = load_vinf_points()
env = vinf_points.env


def run_block(name, params, control=()):
    """One block deck in its own folder of $SIGNOFF_DIR; returns the folder."""
    folder = os.path.join(env("SIGNOFF_DIR"), name)
    os.makedirs(folder, exist_ok=True)
    for entry in os.listdir(folder):
        if entry.endswith(".txt"):
            os.remove(os.path.join(folder, entry))
    lines = [
        f"* Erdo model block bench {name} (written by tools/model_bench.py)",
        f".include {env('SIGNOFF_HEADER')}",
        f".include {env('SIGNOFF_NETLIST')}",
        open(os.path.join(ROOT, "netlist/erdo_tc.spice")).read(),
        ".param res_temp=27",
    ]
    lines += [f".param {key}={value}" for key, value in params.items()]
    if control:
        lines += [".control", "setplot const", *control, ".endc"]
    lines.append(open(os.path.join(ROOT, "benches", f"{name}.inc")).read())
    with open(os.path.join(folder, "deck.sp"), "w") as handle:
        handle.write("\n".join(lines))
    vinf_points.run_ngspice(folder, "deck", name)
    return folder


def read_table(folder, name, columns, rows=None):
    """Columns after wrdata's scale, refused if short, ragged, not finite or holding a sentinel."""
    path = os.path.join(folder, name)
    if not os.path.exists(path) or os.path.getsize(path) == 0:
        raise RuntimeError(f"{path}: missing or empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise RuntimeError(f"{path}: {error}") from None
    if data.shape[1] != columns + 1 or (rows is not None and data.shape[0] != rows):
        raise RuntimeError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, expected "
                           f"{rows if rows is not None else 'some'} of {columns + 1}")
    data = data[:, 1:]
    if not np.all(np.isfinite(data)) or np.any(np.abs(data) > SENTINEL):
        raise RuntimeError(f"{path}: a value is missing (non-finite or a sentinel left in place)")
    return data


def check_temps(path, temps, expected):
    if not np.allclose(np.asarray(temps, float), np.asarray(expected, float)):
        raise RuntimeError(f"{path}: ran at {list(temps)} C, expected {list(expected)} C")


def device_parameters():
    """PNP, resistors and the hold network, fitted from their block benches."""
    devices = run_block("model_devices", {"strip_length": model.STRIP_LENGTH_UM, "strip_width": model.STRIP_WIDTH_UM,
                                          "strips_long": model.RES_LONG_STRIPS, "res_drop": model.RES_DROP_V,
                                          "res_lift": model.RES_LIFT_V})
    resistors = read_table(devices, "model_res.txt", 4, len(BLOCK_TEMPS))
    check_temps("model_res.txt", resistors[:, 0], BLOCK_TEMPS)
    params = model.fit_resistors(*resistors.T)

    pnp = read_table(devices, "model_pnp.txt", 4)
    sweep = np.loadtxt(os.path.join(devices, "model_pnp.txt"), ndmin=2)[:, 0]
    window = (pnp[:, 1] > PNP_WINDOW_A[0]) & (pnp[:, 1] < PNP_WINDOW_A[1])
    check_temps("model_pnp.txt", np.unique(pnp[window, 0]), BLOCK_TEMPS)
    fitted, rms = model.fit_pnp(pnp[window, 0], sweep[window], pnp[window, 1])
    params.update(fitted)
    params["pnp_fit_rms_v"] = rms

    hold = read_table(run_block("model_sh", {}), "model_sh.txt", 5, len(BLOCK_TEMPS))
    check_temps("model_sh.txt", hold[:, 0], BLOCK_TEMPS)
    if np.any(np.abs(hold[:, 1] - 0.6) > 1e-3):
        raise RuntimeError("model_sh: a sleep did not start from its .ic value of 0.600 V")
    switch = read_table(run_block("model_switch", {}), "model_switch.txt", 4, len(BLOCK_TEMPS))
    check_temps("model_switch.txt", switch[:, 0], BLOCK_TEMPS)
    for (temp, _, droop, cs, ch), (_, sample_v, share_vs, share_vref) in zip(hold, switch):
        label = model.temperature_label(temp)
        params[f"cs_f_{label}"] = cs
        params[f"ch_f_{label}"] = ch
        params[f"droop_v_{label}"] = droop
        params[f"sample_charge_c_{label}"] = sample_v * cs
        params[f"share_charge_c_{label}"] = share_vs * cs + share_vref * ch
    return params


def required_names(loop):
    names = model.PNP_NAMES + model.RES_NAMES + (model.LOOP_NAMES if loop else [])
    for name in HOLD_NAMES:
        names += [f"{name}_{model.temperature_label(t)}" for t in BLOCK_TEMPS]
    return names


def loop_parameters(params_path):
    """Mirror and offsets at the operating points of the core solved with an ideal loop."""
    params = model.read_parameters(params_path, required_names(False))
    ideal = dict(params, **model.IDEAL_LOOP)
    points = [model.solve_core(t, ideal) for t in BLOCK_TEMPS]
    control = [
        "compose point_t values " + " ".join(f"{t:g}" for t in BLOCK_TEMPS),
        "compose point_i values " + " ".join(f"{p['branch']:.9e}" for p in points),
        "compose point_va values " + " ".join(f"{p['va']:.9f}" for p in points),
        "compose point_vb values " + " ".join(f"{p['vb']:.9f}" for p in points),
        "compose point_vbg values " + " ".join(f"{p['vbg']:.9f}" for p in points),
    ]
    folder = run_block("model_loop", {"mirror_w": model.MIRROR_W_UM, "mirror_l": model.MIRROR_L_UM}, control)
    loop = read_table(folder, "model_loop.txt", 7, len(BLOCK_TEMPS))
    check_temps("model_loop.txt", loop[:, 0], BLOCK_TEMPS)
    if np.any(loop[:, 6] < 0.3):
        raise RuntimeError("model_loop: erdo_bias is off")
    temps, _, ratio_b, ratio_c, amp_offset, buf_offset = loop[:, :6].T
    fitted = model.fit_loop(temps, amp_offset, buf_offset, ratio_b, ratio_c)
    residual = max(
        np.max(np.abs(np.array([model.loop_value(part, t, fitted) for t in temps]) - values))
        for part, values in (("amp_offset_v", amp_offset), ("buf_offset_v", buf_offset)))
    params.update(fitted)
    params["loop_fit_max_v"] = residual
    return params


def blocks():
    path = os.path.join(env("SIGNOFF_DIR"), PARAMS_FILE)
    model.write_parameters(path, device_parameters())
    model.write_parameters(path, loop_parameters(path))


def write_curve(path, curve, points):
    with open(path, "w") as handle:
        handle.write("temp_c,model_vref_v,model_vbg_v,model_va_v,model_branch_ua,transistors_vref_v\n")
        for temp, value in curve.items():
            measured = f"{points[temp]:.9f}" if temp in points else ""
            handle.write(f"{temp:g},{value['vref']:.9f},{value['vbg']:.9f},{value['va']:.9f},"
                         f"{value['branch'] * 1e6:.6f},{measured}\n")


def main(argv):
    if len(argv) != 1:
        raise SystemExit(__doc__)
    folder = env("SIGNOFF_DIR")
    shared = vinf_points.shared_parts()
    vdd = float(env("SIGNOFF_VDD"))
    for stale in (PARAMS_FILE, CURVE_FILE):
        if os.path.exists(os.path.join(folder, stale)):
            os.remove(os.path.join(folder, stale))

    # the block chain runs beside the first point, the other points after them
    with ThreadPoolExecutor(WORKERS) as pool:
        first = pool.submit(vinf_points.run_point, f"held_{model.temperature_label(POINT_TEMPS[0])}",
                            POINT_TEMPS[0], vdd, shared)
        chain = pool.submit(blocks)
        rest = [pool.submit(vinf_points.run_point, f"held_{model.temperature_label(t)}", t, vdd, shared)
                for t in POINT_TEMPS[1:]]
        chain.result()
        measured = dict(zip(POINT_TEMPS, [first.result()] + [future.result() for future in rest]))

    params = model.read_parameters(os.path.join(folder, PARAMS_FILE), required_names(True))
    curve = {t: model.held_point(t, params) for t in sorted(set(CURVE_TEMPS) | set(POINT_TEMPS))}
    write_curve(os.path.join(folder, CURVE_FILE), curve, measured)
    errors = {t: abs(curve[t]["vref"] - measured[t]) for t in POINT_TEMPS}

    print("# every model_* figure is the model's (erdo/model.py with parameters from block benches); "
          "vref_t*c_v are the transistors' V-infinity", file=sys.stderr)
    print(f"vref_err_mv = {max(errors.values()) * 1e3:.9g}")
    for t in POINT_TEMPS:
        label = model.temperature_label(t)
        print(f"model_{label}_v = {curve[t]['vref']:.9g}")
        print(f"vref_{label}_v = {measured[t]:.9g}")
    box = sorted(set(CURVE_TEMPS) | {27})
    print(f"model_ppm_c = {box_tempco_ppm(box, [model.held_point(t, params)['vref'] for t in box]):.9g}")
    reference = model.T_REFERENCE_C
    figures = {
        "model_pnp_is0_aa": params["pnp_is0_a"] * 1e18,
        "model_pnp_xti": params["pnp_xti"],
        "model_pnp_eg_ev": params["pnp_eg_ev"],
        "model_pnp_n0": params["pnp_n0"],
        "model_pnp_fit_uv": params["pnp_fit_rms_v"] * 1e6,
        "model_res_strip_kohm": params["res_strip_ohm"] / 1e3,
        "model_res_tc1_ppm_k": params["res_tc1_per_k"] * 1e6,
        "model_amp_offset_mv": model.loop_value("amp_offset_v", reference, params) * 1e3,
        "model_buf_offset_mv": model.loop_value("buf_offset_v", reference, params) * 1e3,
        "model_mirror_c_ppm": (model.loop_value("mirror_c", reference, params) - 1) * 1e6,
        "model_branch_ua": model.solve_core(reference, params)["branch"] * 1e6,
        "model_held_shift_70c_uv": curve[70]["held_shift"] * 1e6,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.9g}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"# CPU: ngspice {children.ru_utime + children.ru_stime:.1f} s, "
          f"fits and solves {own.ru_utime + own.ru_stime:.1f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
