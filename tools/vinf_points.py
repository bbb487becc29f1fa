"""Held VREF (V-infinity) at several temperatures or supplies, one ngspice run and PD release each.

    python3 tools/vinf_points.py tempco    V-inf at 0 to 70 C at the corner's supply: ppm_c
    python3 tools/vinf_points.py line      V-inf at 1.62, 1.8, 1.98 V at the corner's temperature: dv_mv

A command bench of signoff/erdo.toml: signoff gives the corner's header and the netlists of the
bench's cells, every leaf of erdo_core and extracted where drawn, in $SIGNOFF_HEADER and
$SIGNOFF_NETLIST. The kit's interface cells come from the kit's own netlist, and erdo_core with
its cosim image linked into each point's folder. Each point's deck is the header, the cells,
erdo_core, the fixture of benches/erdo_bench.inc and the refresh bench's body,
benches/refresh_run.inc, from Ch at 0 V, and each point's held VREF is the refresh bench's
(erdo.heldref.refresh_figures). Any failed run, error line or missing value fails the bench
(exit 1).
"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from erdo.heldref import box_tempco_ppm, refresh_figures, spread_mv  # noqa: E402

LEAVES = ["erdo_bias", "erdo_ota", "erdo_amp", "erdo_bgr", "erdo_sh"]
KIT_CELLS = ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_1"]
TEMPS = [0, 10, 20, 27, 40, 50, 60, 70]
SUPPLIES = [1.62, 1.8, 1.98]
COSIM = "build/rtl/erdo_seq_cosim.vvp"
WORKERS = 2
ERROR = re.compile(r"error|fatal|abort|timestep too small|cannot|can't|unable|not found", re.I)


def env(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"{name} is not set; this runs as a signoff command bench")
    return value


def kit_cells():
    """The interface cells' subcircuits, cut from the kit's sky130_fd_sc_hd netlist."""
    path = os.path.join(env("PDK_ROOT"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    text = open(path).read()
    cells = []
    for name in KIT_CELLS:
        match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S | re.I)
        if not match:
            raise SystemExit(f"{path}: no subcircuit {name}")
        cells.append(match.group(0))
    return "\n".join(cells) + "\n"


def core_text():
    """erdo_core with erdo_tc.spice in place of its include and the cosim image named as linked into the point's folder."""
    text = open(os.path.join(ROOT, "netlist/erdo_core.spice")).read()
    image = f"$ROOT/{COSIM}"
    if image not in text:
        raise SystemExit(f"netlist/erdo_core.spice does not name {image}")
    include = ".include erdo_tc.spice\n"
    if include not in text:
        raise SystemExit("netlist/erdo_core.spice does not include erdo_tc.spice")
    coefficient = open(os.path.join(ROOT, "netlist/erdo_tc.spice")).read()
    return text.replace(include, coefficient).replace(image, "./cosim.vvp")


def fixture_text():
    lines = open(os.path.join(ROOT, "benches/erdo_bench.inc")).read().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include")) + "\n"


def leaves_given():
    """Fail unless $SIGNOFF_NETLIST defines every leaf, so that no leaf falls back to its schematic."""
    text = open(env("SIGNOFF_NETLIST")).read()
    missing = [cell for cell in LEAVES if not re.search(rf"^\.subckt\s+{cell}\s", text, re.M | re.I)]
    if missing:
        raise SystemExit(f"$SIGNOFF_NETLIST lacks {', '.join(missing)}: list every leaf in the bench's cell")


def point_deck(label, temp, vdd, shared):
    return "\n".join([
        f"* Erdo V-infinity point {label}, {temp} C, {vdd} V (written by tools/vinf_points.py)",
        f".include {env('SIGNOFF_HEADER')}",
        f".param vdd={vdd}",
        f".temp {temp}",
        f".include {env('SIGNOFF_NETLIST')}",
        ".include kit_cells.spice",
        ".include erdo_core.spice",
        shared["fixture"],
        shared["body"],
    ])


def run_point(label, temp, vdd, shared):
    folder = os.path.join(env("SIGNOFF_DIR"), label)
    os.makedirs(folder, exist_ok=True)
    for name, text in (("kit_cells.spice", shared["kit"]), ("erdo_core.spice", shared["core"])):
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(text)
    link = os.path.join(folder, "cosim.vvp")
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(os.path.join(ROOT, COSIM), link)
    with open(os.path.join(folder, "point.sp"), "w") as handle:
        handle.write(point_deck(label, temp, vdd, shared))
    for stale in ("frames.txt", "vref.txt"):
        if os.path.exists(os.path.join(folder, stale)):
            os.remove(os.path.join(folder, stale))
    run_ngspice(folder, "point", label)
    return refresh_figures(folder)["vref_v"]


def run_ngspice(folder, deck, label):
    """ngspice -b on deck.sp in folder, its log in deck.log; any exit code or error line fails."""
    log_path = os.path.join(folder, f"{deck}.log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{deck}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    errors = [line for line in open(log_path).read().splitlines() if ERROR.search(line)]
    if result.returncode != 0 or errors:
        raise RuntimeError(f"{label}: ngspice exit {result.returncode}; " + "; ".join(errors[:3]))


def shared_parts():
    """The parts every point's deck shares; fails unless the cosim image and every leaf are given."""
    if not os.path.exists(os.path.join(ROOT, COSIM)):
        raise SystemExit(f"{COSIM} is missing; run make")
    leaves_given()
    return {
        "kit": kit_cells(),
        "core": core_text(),
        "fixture": fixture_text(),
        "body": ".param start_level=0\n" + open(os.path.join(ROOT, "benches/refresh_run.inc")).read() + ".end\n",
    }


def main(argv):
    if len(argv) != 2 or argv[1] not in ("tempco", "line"):
        raise SystemExit(__doc__)
    shared = shared_parts()
    vdd, temp = float(env("SIGNOFF_VDD")), float(env("SIGNOFF_TEMP"))
    if argv[1] == "tempco":
        points = [(f"t{t}c", t, vdd) for t in TEMPS]
    else:
        points = [(f"v{v:.2f}".replace(".", "p"), temp, v) for v in SUPPLIES]
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda p: run_point(*p, shared), points))
    for (label, _, _), value in zip(points, results):
        print(f"vref_{label}_v = {value:.9g}")
    if argv[1] == "tempco":
        print(f"ppm_c = {box_tempco_ppm(TEMPS, results):.9g}")
    else:
        print(f"dv_mv = {spread_mv(results):.9g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
