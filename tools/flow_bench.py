#!/usr/bin/env python3
"""Erdo sequencer through the kit's stock OpenROAD flow, then its routed netlist in Icarus.

The flow script (flow/flow.sh) routes the design and writes a timing report for each corner, one
corner a session. The figures come from the flow's logs and those reports, and from the runs below:

  violations      routing DRC violations left by the detailed router plus antenna net violations
  setup_ns        worst slack of every max check (setup, recovery, outputs) at slow and fast, derated
  hold_ns         worst slack of every min check (hold, removal) at slow and fast, derated
  pd_recovery_ns  time by which PD must fall before a rising CLK edge for that edge to count as E1,
                  at the pins: the flop's recovery time plus PD's path less the clock's, worst of
                  slow and fast. A requirement, not a slack
  pd_removal_ns   time by which PD must fall after a rising CLK edge for that edge not to count,
                  taken alike from the worst removal path
  cells           standard cells in the routed netlist (taps and fill left out)
  gl_failures     routed netlist against the reference model, functional and reset benches
  gl_unknowns     unknown or floating outputs of the routed netlist in both benches after PD
  seq_current_na  average supply current at 32.768 kHz, 1.8 V, tt, from report_power with the
                  switching activity of two whole regular frames of the routed netlist, leakage
                  included. seq_clock_na, seq_flops_na, seq_logic_na and seq_leakage_na are its parts
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_SCRIPT = ROOT / "flow" / "flow.sh"
POWER_SCRIPT = ROOT / "flow" / "power.tcl"
STAGE = Path("sky130hd") / "erdo_seq" / "base"
CORNERS = ("slow", "fast")
SUPPLY_V = 1.8
TT_LIB = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
CELL_MODELS = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
MODEL = "tests/rtl/erdo_seq_model.sv"
BENCHES = {
    "functional": ("erdo_seq_tb", "tests/rtl/erdo_seq_tb.sv"),
    "reset": ("erdo_seq_reset_tb", "tests/rtl/erdo_seq_reset_tb.sv"),
}
POWER_BENCH = ("erdo_seq_power_tb", "tests/rtl/erdo_seq_power_tb.sv")

# The kit's functional models delay only flops and latches. 100 ps keeps every
# output change well inside the benches' 1 ns check after PD.
UNIT_DELAY = "#0.1"

FLOW_SECONDS = 900
COMPILE_SECONDS = 120
RUN_SECONDS = 300
POWER_SECONDS = 300

NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


class BenchError(Exception):
    pass


def run(command, log, seconds, cwd=ROOT, env=None):
    try:
        done = subprocess.run(command, cwd=cwd, env=env, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, errors="replace", timeout=seconds)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{Path(command[0]).name} did not finish in {seconds} s") from None
    except OSError as error:
        raise BenchError(f"{command[0]} did not start ({error})") from None
    log.write_text(done.stdout)
    if done.returncode != 0:
        raise BenchError(f"{Path(command[0]).name} exited with {done.returncode}, see {log}")
    return done.stdout


def read(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"{path} can't be read ({error.strerror})") from None


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{what}: {text} is not finite")
    return value


# routing

def route_violations(log, report):
    """Violations left by the detailed router: its last count in the log, which its report must match."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise BenchError("the route log has no violation count from the detailed router")
    listed = len(re.findall(r"^\s*violation type:", report, flags=re.MULTILINE))
    if int(counts[-1]) != listed:
        raise BenchError(f"the router counts {counts[-1]} violations but its report lists {listed}")
    return listed


def antenna_violations(log):
    """Antenna net violations from the last antenna check of the route step."""
    counts = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log)
    if not counts:
        raise BenchError("the route log has no antenna check")
    return int(counts[-1])


# timing

def timing_paths(text):
    """Paths of the flow's 6_erdo_timing_CORNER.rpt files, as lists of dictionaries by section and corner."""
    sections = {}
    current = None
    for block in re.split(r"^(erdo \w+ \w+)\s*$", text, flags=re.MULTILINE):
        header = re.fullmatch(r"erdo (\w+) (\w+)", block.strip())
        if header:
            current = header.groups()
            if current in sections:
                raise BenchError(f"timing section {' '.join(current)} appears twice")
            sections[current] = []
            continue
        if current is None:
            if block.strip():
                raise BenchError("the timing report has text before its first section")
            continue
        for path in re.split(r"^(?=Startpoint:)", block, flags=re.MULTILINE):
            if path.strip():
                sections[current].append(timing_path(path, " ".join(current)))
        current = None
    return sections


def timing_path(text, where):
    slack = re.findall(rf"^\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*$", text, flags=re.MULTILINE)
    endpoint = re.search(r"^Endpoint:\s*(.*)$", text, flags=re.MULTILINE)
    corner = re.search(r"^Corner:\s*(\S+)", text, flags=re.MULTILINE)
    if len(slack) != 1 or endpoint is None:
        raise BenchError(f"a path in timing section {where} can't be read")
    value = number(slack[0][0], f"slack in {where}")
    if (value < 0) != (slack[0][1] == "VIOLATED"):
        raise BenchError(f"a slack in {where} disagrees with its verdict")
    edges = [number(time, f"clock edge in {where}")
             for time in re.findall(rf"^\s*{NUMBER}\s+({NUMBER})\s+clock \S+ \((?:rise|fall) edge\)", text,
                                    flags=re.MULTILINE)]
    external = re.findall(rf"^\s*({NUMBER})\s+{NUMBER}\s+[v^]\s+input external delay", text, flags=re.MULTILINE)
    return {
        "endpoint": endpoint.group(1),
        "corner": corner.group(1) if corner else None,
        "slack": value,
        "edges": edges,
        "input_delay": number(external[0], f"input delay in {where}") if len(external) == 1 else None,
    }


def section(sections, kind, corner):
    paths = sections.get((kind, corner))
    if not paths:
        raise BenchError(f"the timing report has no {kind} paths at {corner}")
    if any(path["corner"] not in (None, corner) for path in paths):
        raise BenchError(f"the {kind} section for {corner} holds paths of another corner")
    return paths


def worst_slack(sections, kind, corners=CORNERS):
    """Least slack of a kind of check (max or min) over the corners."""
    return min(path["slack"] for corner in corners for path in section(sections, kind, corner))


def pd_window(path):
    """PD's requirement at the pins for one recovery or removal path.

    Recovery: PD must fall this long before the capture edge. Removal: this long after the launch edge.
    """
    if len(path["edges"]) != 2 or path["input_delay"] is None:
        raise BenchError(f"the PD path to {path['endpoint']} has no clock edges or input delay")
    launch, capture = path["edges"]
    if "recovery check" in path["endpoint"]:
        return capture - launch - path["input_delay"] - path["slack"]
    if "removal check" in path["endpoint"]:
        return path["input_delay"] - (capture - launch) - path["slack"]
    raise BenchError(f"the path to {path['endpoint']} is not a recovery or removal check")


def pd_recovery(sections, corners=CORNERS):
    return max(pd_window(path) for corner in corners for path in section(sections, "recovery", corner))


def pd_removal(sections, corners=CORNERS):
    paths = [path for corner in corners for path in section(sections, "min", corner)
             if "removal check" in path["endpoint"]]
    if len(paths) != len(corners):
        raise BenchError("the min sections do not give one removal path at each corner")
    return max(pd_window(path) for path in paths)


# netlist and simulation

def cell_count(netlist):
    cells = re.findall(r"^\s*sky130_fd_sc_hd__\w+\s+\S+\s*\(", netlist, flags=re.MULTILINE)
    if not cells:
        raise BenchError("the routed netlist has no cells")
    return len(cells)


def bench_summary(text, kind):
    """Checks, failures and unknowns of a sequencer bench that ran to its end."""
    lines = [line.strip() for line in text.splitlines()]
    summary = [re.fullmatch(rf"seqbench {kind} checks (\d+) failures (\d+) unknowns (\d+)", line) for line in lines]
    summary = [match for match in summary if match]
    if len(summary) != 1 or "seqbench end" not in lines or lines.index("seqbench end") < lines.index(summary[0][0]):
        raise BenchError(f"the gate-level {kind} bench did not run to its end")
    checks, failures, unknowns = (int(value) for value in summary[0].groups())
    if checks == 0:
        raise BenchError(f"the gate-level {kind} bench made no checks")
    return failures, unknowns


# power

def power_groups(text):
    """report_power's table, as {group: (internal, switching, leakage, total)} in watts."""
    groups = {}
    for name in ("Sequential", "Combinational", "Clock", "Macro", "Pad", "Total"):
        rows = re.findall(rf"^{name}\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})", text, flags=re.MULTILINE)
        if len(rows) != 1:
            raise BenchError(f"report_power has {len(rows)} rows for {name}")
        groups[name] = tuple(number(value, f"power of {name}") for value in rows[0])
    total = groups["Total"]
    parts = [groups[name] for name in groups if name != "Total"]
    for column in range(4):
        if not math.isclose(sum(part[column] for part in parts), total[column], rel_tol=1e-3, abs_tol=1e-15):
            raise BenchError("report_power's groups do not add up to its total")
    if not math.isclose(sum(total[:3]), total[3], rel_tol=1e-3, abs_tol=1e-15):
        raise BenchError("report_power's total is not the sum of its columns")
    if total[3] <= 0 or min(value for part in groups.values() for value in part) < 0:
        raise BenchError("report_power gives a negative or zero power")
    return groups


def activity_annotated(text):
    """Every pin must take its activity from the dump."""
    annotated = re.findall(r"^Annotated (\d+) pin activities\.", text, flags=re.MULTILINE)
    unannotated = re.findall(r"^unannotated\s+(\d+)\s*$", text, flags=re.MULTILINE)
    if len(annotated) != 1 or len(unannotated) != 1:
        raise BenchError("the power run does not report its activity annotation")
    if int(annotated[0]) == 0 or int(unannotated[0]) != 0:
        raise BenchError(f"{unannotated[0]} pins have no activity from the dump")
    if "differs from SDC clock period" in text or "has no vcd transitions" in text or "VCD max time is zero" in text:
        raise BenchError("the dump's clock does not match the SDC")


def currents_na(groups):
    """Average supply currents in nA: the total and its parts."""
    def current(watts):
        return watts / SUPPLY_V * 1e9

    return {
        "seq_current_na": current(groups["Total"][3]),
        "seq_clock_na": current(groups["Clock"][3]),
        "seq_flops_na": current(groups["Sequential"][3]),
        "seq_logic_na": current(groups["Combinational"][3]),
        "seq_leakage_na": current(groups["Total"][2]),
    }


# steps

def environment():
    for variable in ("PDK_ROOT", "FLOW_HOME"):
        if not os.environ.get(variable):
            raise BenchError(f"{variable} is not set")
    for tool in ("make", "openroad", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    return Path(os.environ["PDK_ROOT"])


def flow(work):
    # Every run starts from a clean folder, because the flow's make does not see a changed config.
    orfs = work / "orfs"
    if orfs.exists():
        shutil.rmtree(orfs)
    orfs.mkdir(parents=True)
    run([str(FLOW_SCRIPT), str(orfs)], work / "flow.log", FLOW_SECONDS)
    return orfs


def simulate(top, sources, netlist, models, work, arguments=()):
    image = work / f"{top}.vvp"
    run(["iverilog", "-g2012", "-Wno-timescale", "-DFUNCTIONAL", f"-DUNIT_DELAY={UNIT_DELAY}", "-I", "tests/rtl",
         "-s", top, "-o", str(image), *sources, str(netlist), str(models / "primitives.v"),
         str(models / "sky130_fd_sc_hd.v")], work / f"{top}.compile.log", COMPILE_SECONDS)
    return run(["vvp", "-n", str(image), *arguments], work / f"{top}.log", RUN_SECONDS)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--work", help="folder for the flow and the runs (default: $SIGNOFF_DIR, else build/flow)")
    arguments = parser.parse_args()

    pdk = environment()
    work = Path(arguments.work or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)

    orfs = flow(work)
    results = orfs / "results" / STAGE
    reports = orfs / "reports" / STAGE
    logs = orfs / "logs" / STAGE

    # routing and timing
    route_log = read(logs / "5_2_route.log")
    violations = route_violations(route_log, read(reports / "5_route_drc.rpt")) + antenna_violations(route_log)
    sections = timing_paths("".join(read(reports / f"6_erdo_timing_{corner}.rpt") for corner in CORNERS))
    figures = {
        "violations": violations,
        "setup_ns": worst_slack(sections, "max"),
        "hold_ns": worst_slack(sections, "min"),
        "pd_recovery_ns": pd_recovery(sections),
        "pd_removal_ns": pd_removal(sections),
    }
    netlist = results / "6_final.v"
    figures["cells"] = cell_count(read(netlist))

    # routed netlist against the reference model
    gl = work / "gl"
    gl.mkdir(exist_ok=True)
    models = pdk / CELL_MODELS
    failures = unknowns = 0
    for kind, (top, testbench) in BENCHES.items():
        bench_failures, bench_unknowns = bench_summary(simulate(top, [testbench, MODEL], netlist, models, gl), kind)
        failures += bench_failures
        unknowns += bench_unknowns
    figures["gl_failures"] = failures
    figures["gl_unknowns"] = unknowns

    # activity over whole frames, then power at tt
    vcd = gl / "power.vcd"
    text = simulate(POWER_BENCH[0], [POWER_BENCH[1]], netlist, models, gl, [f"+vcd={vcd}"])
    if "power bench end" not in text.splitlines():
        raise BenchError("the power bench did not run to its end")
    env = dict(os.environ, ERDO_LIB=str(pdk / TT_LIB), ERDO_ODB=str(results / "6_final.odb"),
               ERDO_SDC=str(results / "6_final.sdc"), ERDO_SPEF=str(results / "6_final.spef"),
               ERDO_VCD=str(vcd), ERDO_SCOPE=f"{POWER_BENCH[0]}/dut")
    text = run(["openroad", "-no_init", "-no_splash", "-exit", str(POWER_SCRIPT)], gl / "power.log",
               POWER_SECONDS, env=env)
    activity_annotated(text)
    figures.update(currents_na(power_groups(text)))

    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
