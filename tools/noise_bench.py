"""Held noise of VREF at the corner, an estimate: the core's .noise at VBUF through the sample filter and the share recursion, plus kT/Ch.

    python3 tools/noise_bench.py    (a command bench of signoff/erdo.toml)
"""

import math
import os
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from erdo import share_noise  # noqa: E402
from erdo.heldref import read_values  # noqa: E402

LEAVES = ["erdo_bias", "erdo_ota", "erdo_amp", "erdo_bgr", "erdo_sh"]
INSTANCES = {"xbias": "erdo_bias", "xbgr": "erdo_bgr", "xamp": "erdo_amp", "xbuf": "erdo_ota", "xsh": "erdo_sh"}
KIT_RESISTOR = re.compile(r"^sky130_fd_pr__res_\w+$")
ERROR = re.compile(r"error|fatal|abort|timestep too small|cannot|can't|unable|not found|not available|invalid", re.I)

# The kit's res_xhigh_po body is a resistor whose value depends on its own voltage, which ngspice
# turns into a B source with no noise. Its terminals and the name of that source, within the kit's
# subcircuit, are what the body loops attach to.
SILENT_BODIES = {"sky130_fd_pr__res_xhigh_po": ("t1", "t2", "brbody")}
TEST_SIZE = "w=0.69 l=100"
TEST_CURRENT = 1e-9
WHITE_TOLERANCE = 0.02

CLOCK_HZ = 32768
FRAME_CYCLES = 328
# Held flicker is integrated from 0.1 Hz, as in the noise budget. Slower wander takes longer than
# 10 s, which a brown-out comparator or an ADC sees as drift of the reference, and a 1/f density
# adds the same variance for each decade, so the bound is stated rather than pushed down.
F_LOW = 0.1
POINTS_PER_DECADE = 200
TOP_DECADE_SHARE = 0.01
REPORT_HZ = 1e3

# Sample filter
# The sampled noise is VBUF's density times |H|^2 of the sample network, VBUF to VS through the
# filter resistor and the sample switch, measured by an AC run of erdo_sh as the netlist gives it.
# We chose this over the density at VS in the core deck, where the network's own thermal noise
# would be counted on top of the kT/C that it already leaves. For the same reason the filter's
# resistor, which is under xsh, gets no body loop in the core deck (split_sampled).
SAMPLED_INSTANCE = "xsh"
RESPONSE_LOW = 0.99
# ngspice drops res_xhigh_po's coefficient, and this deck leaves erdo_sh's tc_res at 1, so the
# response is read at f times the kit's factor at the deck's temperature, R(T)/R as
# erdo_tc.spice gives it. That is exact for a pole set by the filter resistor, which is 99% of the
# network's resistance.
SAMPLE_BODY = """* Erdo sample filter: VBUF to VS through erdo_sh, SAMP closed and SHARE open
.option sparse gmin=1e-15
.param res_temp=27

vdd vdd 0 {vdd}
vbuf vbuf 0 dc 0.6 ac 1
xsh vdd 0 vdd 0 vbuf vref erdo_sh
rhold_vref vref vbuf 1g
vcoefficient coefficient 0 {tc_res_kit}

.control
set num_threads=1
alterparam res_temp = $temp
reset
op
let tc_res = v(coefficient)
print tc_res > coefficient.txt
ac dec 20 0.01 10g
let gain = mag(v(xsh.vs))
wrdata sample_response.txt gain
.endc
.end
"""


def env(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"{name} is not set; this runs as a signoff command bench")
    return value


# netlist

def logical_lines(text):
    """SPICE lines with comments dropped, '+' continuations joined and expressions in braces emptied."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[;$]|^;", raw)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [re.sub(r"\{[^{}]*\}", "{}", line) for line in lines]


def subcircuits(text):
    """Each subcircuit's instances as (name, subcircuit or model), lower case."""
    cells, current = {}, None
    for line in logical_lines(text):
        words = line.lower().replace("=", " = ").split()
        if words[0] == ".subckt":
            current = cells.setdefault(words[1], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("x"):
            plain = words[:words.index("=") - 1] if "=" in words else words
            if len(plain) < 3:
                raise ValueError(f"unreadable instance: {line}")
            current.append((words[0], plain[-1]))
    return cells


def leaves_given(text):
    """Fail unless the netlist defines every leaf, so that no leaf falls back to its schematic."""
    missing = [cell for cell in LEAVES if not re.search(rf"^\.subckt\s+{cell}\s", text, re.M | re.I)]
    if missing:
        raise ValueError(f"$SIGNOFF_NETLIST lacks {', '.join(missing)}: list every leaf in the bench's cell")


def resistors(text, instances=INSTANCES):
    """Every kit resistor under the deck's instances, as {type: [flattened instance path]}."""
    cells = subcircuits(text)
    found = {}

    def walk(path, cell):
        for name, target in cells[cell]:
            if KIT_RESISTOR.match(target):
                found.setdefault(target, []).append(f"{path}.{name}")
            elif target in cells:
                walk(f"{path}.{name}", target)

    for path, cell in instances.items():
        if cell not in cells:
            raise ValueError(f"no subcircuit {cell} in the netlist")
        walk(path, cell)
    return found


def split_sampled(found):
    """Resistors outside the sample network, as {type: [path]}, and the paths inside it.

    The sample network's resistors are neither checked nor given body loops, because their thermal
    noise is part of the kT/C that the sample leaves.
    """
    counted, sampled = {}, []
    for kind, paths in found.items():
        for path in paths:
            if path.split(".")[0] == SAMPLED_INSTANCE:
                sampled.append(path)
            else:
                counted.setdefault(kind, []).append(path)
    return counted, sorted(sampled)


# decks

def body_loops(bodies):
    """A noisy resistor in a loop of its own for each silent body, copied across the body by a CCCS.

    bodies are (flattened instance path, kit type). Each loop's resistance is set to its body's at
    the operating point, so the copy adds exactly the body's 4kT/R.
    """
    elements, control, names = [], [], []
    for index, (path, kind) in enumerate(bodies, start=1):
        first, second, source = SILENT_BODIES[kind]
        elements += [
            f"* {path}",
            f"rloop{index} nloop{index} 0 1meg",
            f"vloop{index} nloop{index} 0 0",
            f"floop{index} {path}.{first} {path}.{second} vloop{index} 1",
        ]
        control += [
            f"let body{index} = v({path}.{first}, {path}.{second}) / @b.{path}.{source}[i]",
            f"if body{index} <= 0",
            f"  echo \"error: no body resistance for {path}\"",
            "  quit 1",
            "end",
            f"alter rloop{index} = body{index}",
        ]
        names.append(f"body{index}")
    if not bodies:
        return "* no silent bodies\n", "* no silent bodies\n"
    control.append(f"print {' '.join(names)} > bodies.txt")
    return "\n".join(elements) + "\n", "\n".join(control) + "\n"


def resistor_checks(kinds):
    """One resistor of each type, bare and with its body loop, and the control lines that read their densities.

    A noise run of one frequency leaves its spectrum as the current plot, and each value is carried
    to the last plot as a string.
    """
    elements, control, densities = [], [], []
    for index, kind in enumerate(kinds, start=1):
        elements.append(f"* {kind}")
        control += [f"let r{index} = v(nraw{index}) / {TEST_CURRENT:g}", f"set r{index} = \"$&r{index}\""]
        for copy in ["raw"] + (["fix"] if kind in SILENT_BODIES else []):
            elements += [
                f"i{copy}{index} 0 n{copy}{index} dc {TEST_CURRENT:g} ac 1",
                f"x{copy}{index} n{copy}{index} 0 0 {kind} {TEST_SIZE}",
            ]
            densities.append(f"{copy}{index}")
    names = [f"r{index}" for index in range(1, len(kinds) + 1)] + densities
    for name in densities:
        control += [
            f"noise v(n{name}) i{name} lin 1 1k 1k",
            f"let {name} = onoise_spectrum",
            f"set {name} = \"$&{name}\"",
        ]
    control.append("setplot new")
    control += [f"let {name} = ${name}" for name in names]
    control.append(f"print {' '.join(names)} > resistors.txt")
    return "\n".join(elements) + "\n", "\n".join(control) + "\n"


def deck(title, temp, vdd, body, tc=""):
    return "\n".join([
        f"* {title}, {temp:g} C, {vdd:g} V (written by tools/noise_bench.py)",
        f".include {env('SIGNOFF_HEADER')}",
        f".param vdd={vdd:g}",
        f".temp {temp:g}",
        f".include {env('SIGNOFF_NETLIST')}",
        tc,
        body,
    ])


def check_log(text, label):
    """Refuse a log with an error line."""
    errors = [line for line in text.splitlines() if ERROR.search(line)]
    if errors:
        raise RuntimeError(f"{label}: " + "; ".join(errors[:3]))


def run_deck(folder, label, text, files, outputs):
    """Run one deck in its folder, with the files it includes beside it and its outputs of any earlier run removed."""
    os.makedirs(folder, exist_ok=True)
    for name in outputs:
        if os.path.exists(os.path.join(folder, name)):
            os.remove(os.path.join(folder, name))
    for name, content in files.items():
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(content)
    with open(os.path.join(folder, f"{label}.sp"), "w") as handle:
        handle.write(text)
    log_path = os.path.join(folder, f"{label}.log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{label}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    log_text = open(log_path).read()
    if result.returncode != 0:
        raise RuntimeError(f"{label}: ngspice exit {result.returncode}")
    check_log(log_text, label)


# results

def thermal_density(resistance, temp_c):
    """sqrt(4kTR) in V/rtHz."""
    return math.sqrt(4 * share_noise.BOLTZMANN * share_noise.kelvin(temp_c) * resistance)


def resistor_verdict(kind, raw, fixed, resistance, temp_c):
    """'noisy' when the bare resistor makes its 4kTR, 'added' when only its body loop brings it there."""
    expected = thermal_density(resistance, temp_c)
    if abs(raw / expected - 1) <= WHITE_TOLERANCE:
        return "noisy"
    if fixed is not None and abs(fixed / expected - 1) <= WHITE_TOLERANCE:
        return "added"
    shown = "" if fixed is None else f", {fixed / expected:.3f} with its body loop"
    raise ValueError(f"{kind} makes {raw / expected:.3f} of its 4kTR in .noise{shown}")


def read_density(path, what="density"):
    """Frequency and V/rtHz (or gain) columns, as wrdata writes them: finite, positive, in rising frequency."""
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip() and not line.lstrip().startswith(("#", "*"))]
    try:
        data = np.array(rows, float)
    except ValueError:
        raise ValueError(f"{path}: unreadable number") from None
    if data.ndim != 2 or data.shape[1] != 2 or data.shape[0] < 10:
        raise ValueError(f"{path}: expected ten rows or more of frequency and {what}")
    frequency, density = data[:, 0], data[:, 1]
    if not (np.all(np.isfinite(data)) and np.all(frequency > 0) and np.all(density > 0)):
        raise ValueError(f"{path}: a frequency or {what} is not a positive number")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: frequency does not rise")
    return frequency, density


def power_law_integral(f_from, f_to, psd_from, psd_to):
    """Integral of a power spectral density that runs as a power of f between two points."""
    f_from, f_to, psd_from, psd_to = map(lambda x: np.asarray(x, float), (f_from, f_to, psd_from, psd_to))
    span = np.log(f_to / f_from)
    slope = np.log(psd_to / psd_from) / span
    rise = slope + 1
    near = np.abs(rise) < 1e-9
    safe = np.where(near, 1.0, rise)
    general = psd_from * f_from / safe * np.expm1(safe * span)
    return np.where(near, psd_from * f_from * span, general)


def sample_power_gain(response_frequency, gain, points, coefficient=1.0):
    """|H|^2 of the sample network at points, read at points times the resistor's coefficient.

    The gain is interpolated as a power law between the measured points. It must start at 1, so
    the network passes VBUF's level, and the sweep must hold every point it is read at.
    """
    response_frequency, gain = np.asarray(response_frequency, float), np.asarray(gain, float)
    if not coefficient > 0:
        raise ValueError(f"the resistor's coefficient must be positive, got {coefficient}")
    if abs(gain[0] - 1) > 1 - RESPONSE_LOW:
        raise ValueError(f"the sample network passes {gain[0]:.4f} of VBUF at {response_frequency[0]:g} Hz, not 1")
    read = np.asarray(points, float) * coefficient
    if read.min() < response_frequency[0] * (1 - 1e-9) or read.max() > response_frequency[-1] * (1 + 1e-9):
        raise ValueError(f"the response sweep {response_frequency[0]:g} to {response_frequency[-1]:g} Hz "
                         f"misses {read.min():g} to {read.max():g} Hz")
    return psd_at(response_frequency, gain, read)


def corner_time_constant(response_frequency, gain, coefficient=1.0):
    """R Cs of the sample network, 1 / (2 pi f) where |H|^2 first falls to one half, in s."""
    response_frequency, gain = np.asarray(response_frequency, float), np.asarray(gain, float)
    power = gain ** 2
    below = np.nonzero(power <= 0.5)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("the sample network has no -3 dB point in its sweep")
    k = below[0]
    span = np.log(response_frequency[k] / response_frequency[k - 1])
    step = (np.log(0.5) - np.log(power[k - 1])) / (np.log(power[k]) - np.log(power[k - 1]))
    corner = response_frequency[k - 1] * math.exp(step * span) / coefficient
    return 1 / (2 * math.pi * corner)


def psd_at(frequency, density, points):
    """Power spectral density at points, interpolated as a power law between the measured points."""
    return np.exp(np.interp(np.log(points), np.log(frequency), 2 * np.log(density)))


def held_parts(frequency, density, a, frame_rate, f_low=F_LOW):
    """Variance that the recursion keeps of a density sampled each frame: below and above half the frame rate.

    Each interval's power is weighted by the mean of |H|^2 over it, in closed form, so |H|^2's
    peaks at multiples of the frame rate need no finer grid.
    """
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    half = frame_rate / 2
    top = frequency[-1]
    if frequency[0] > f_low * (1 + 1e-9) or top <= half:
        raise ValueError(f"the density must run from {f_low:g} Hz or below to above {half:g} Hz")
    decades = math.log10(top / f_low)
    grid = np.geomspace(f_low, top, int(math.ceil(decades * POINTS_PER_DECADE)) + 1)
    inside = frequency[(frequency > f_low) & (frequency < top)]
    grid = np.unique(np.concatenate([grid, inside, [half]]))
    grid = grid[np.concatenate([[True], np.diff(np.log(grid)) > 1e-9])]
    psd = psd_at(frequency, density, grid)
    power = power_law_integral(grid[:-1], grid[1:], psd[:-1], psd[1:])
    weight = share_noise.frame_gain_integral(grid[:-1], grid[1:], a, frame_rate) / np.diff(grid)
    kept = power * weight
    below = grid[1:] <= half * (1 + 1e-12)
    return float(kept[below].sum()), float(kept[~below].sum())


def total_variance(frequency, density, f_low=F_LOW):
    """Variance of the density from f_low to the top of the sweep."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    keep = frequency >= f_low * (1 - 1e-9)
    f, d = frequency[keep], density[keep]
    return float(power_law_integral(f[:-1], f[1:], d[:-1] ** 2, d[1:] ** 2).sum())


def check_top(frequency, density):
    """Refuse a density that still carries noise in the top decade of its sweep."""
    whole = total_variance(frequency, density, frequency[0])
    last = total_variance(frequency, density, frequency[-1] / 10)
    if last > TOP_DECADE_SHARE * whole:
        raise ValueError(f"the top decade of the sweep holds {last / whole:.1%} of the VBUF noise")


def write_density(path, frequency, density):
    with open(path, "w") as handle:
        handle.write("# frequency_hz vbuf_v_per_rthz\n")
        for f, d in zip(frequency, density):
            handle.write(f"{f:.6e} {d:.6e}\n")


def main():
    folder = env("SIGNOFF_DIR")
    density_path = os.path.join(folder, "noise_density.txt")
    if os.path.exists(density_path):
        os.remove(density_path)
    temp, vdd = float(env("SIGNOFF_TEMP")), float(env("SIGNOFF_VDD"))
    netlist = open(env("SIGNOFF_NETLIST")).read()
    leaves_given(netlist)
    found, sampled_paths = split_sampled(resistors(netlist))
    kinds = sorted(found)
    for path in sampled_paths:
        print(f"note: {path}: no body loop, its noise is part of the sampled kT/C", file=sys.stderr)

    # resistor types and capacitances
    parts_dir = os.path.join(folder, "parts")
    fixes = [(f"xfix{index}", kind) for index, kind in enumerate(kinds, start=1) if kind in SILENT_BODIES]
    loop_elements, loop_control = body_loops(fixes)
    elements, control = resistor_checks(kinds)
    body = open(os.path.join(ROOT, "benches/noise_parts.inc")).read()
    run_deck(parts_dir, "parts", deck("Erdo noise parts", temp, vdd, body), {
        "resistors.spice": elements,
        "resistors.ctl": control,
        "body_loops.spice": loop_elements,
        "body_loops.ctl": loop_control,
    }, ["capacitance.txt", "resistors.txt", "bodies.txt"])
    caps = read_values(os.path.join(parts_dir, "capacitance.txt"), ["ch_f", "cs_f"])
    names = [f"r{i}" for i in range(1, len(kinds) + 1)] + [f"raw{i}" for i in range(1, len(kinds) + 1)]
    names += [f"fix{i}" for i, kind in enumerate(kinds, start=1) if kind in SILENT_BODIES]
    checks = read_values(os.path.join(parts_dir, "resistors.txt"), names)
    silent = []
    for index, kind in enumerate(kinds, start=1):
        resistance, raw = checks[f"r{index}"], checks[f"raw{index}"]
        expected = thermal_density(resistance, temp)
        verdict = resistor_verdict(kind, raw, checks.get(f"fix{index}"), resistance, temp)
        if verdict == "noisy":
            note = "no noise added"
        else:
            silent.append(kind)
            note = (f"{checks[f'fix{index}'] / expected:.3f} with a body loop, so the bench adds the body's "
                    f"4kT/R to each of its {len(found[kind])} instances outside the sample network")
        print(f"note: {kind}: {raw / expected:.3f} of its 4kTR in .noise, {note}", file=sys.stderr)

    # sample network
    sample_dir = os.path.join(folder, "sample")
    tc = open(os.path.join(ROOT, "netlist/erdo_tc.spice")).read()
    run_deck(sample_dir, "sample", deck("Erdo sample filter", temp, vdd, SAMPLE_BODY, tc), {},
             ["coefficient.txt", "sample_response.txt"])
    coefficient = read_values(os.path.join(sample_dir, "coefficient.txt"), ["tc_res"])["tc_res"]
    response_frequency, gain = read_density(os.path.join(sample_dir, "sample_response.txt"), "gain")
    tau = corner_time_constant(response_frequency, gain, coefficient)

    # core at its working point
    core_dir = os.path.join(folder, "core")
    paths = [(path, kind) for kind in silent for path in found[kind]]
    loop_elements, loop_control = body_loops(paths)
    body = open(os.path.join(ROOT, "benches/noise_core.inc")).read()
    run_deck(core_dir, "core", deck("Erdo held noise", temp, vdd, body, tc), {
        "body_loops.spice": loop_elements,
        "body_loops.ctl": loop_control,
    }, ["working_point.txt", "bodies.txt", "vbuf_density.txt", "vbuf_total.txt"])
    point = read_values(os.path.join(core_dir, "working_point.txt"), ["vbg_v", "vbn_v", "vbuf_v"])
    if paths:
        bodies = read_values(os.path.join(core_dir, "bodies.txt"), [f"body{i}" for i in range(1, len(paths) + 1)])
        for index, (path, _) in enumerate(paths, start=1):
            print(f"note: {path}: body {bodies[f'body{index}'] / 1e3:.1f} kOhm, thermal noise added", file=sys.stderr)
    frequency, density = read_density(os.path.join(core_dir, "vbuf_density.txt"))
    check_top(frequency, density)
    ngspice_total = read_values(os.path.join(core_dir, "vbuf_total.txt"), ["onoise_total"])["onoise_total"]
    ours = math.sqrt(total_variance(frequency, density, frequency[0]))
    if abs(ours / ngspice_total - 1) > 0.02:
        raise ValueError(f"the VBUF total integrates to {ours:.4g} V here and {ngspice_total:.4g} V in ngspice")
    write_density(density_path, frequency, density)

    # held noise
    cs, ch = caps["cs_f"], caps["ch_f"]
    a = share_noise.ratio(cs, ch)
    sampled = density * np.sqrt(sample_power_gain(response_frequency, gain, frequency, coefficient))
    flicker, white = held_parts(frequency, sampled, a, CLOCK_HZ / FRAME_CYCLES)
    kt_c = share_noise.held_variance(share_noise.kelvin(temp), ch)
    held = kt_c + white + flicker
    figures = {
        "held_uv": math.sqrt(held) * 1e6,
        "kt_c_uv": math.sqrt(kt_c) * 1e6,
        "white_uv": math.sqrt(white) * 1e6,
        "flicker_uv": math.sqrt(flicker) * 1e6,
        "vbuf_density_uv_rthz": math.sqrt(float(psd_at(frequency, density, [REPORT_HZ])[0])) * 1e6,
        "vbuf_rms_uv": math.sqrt(total_variance(frequency, density)) * 1e6,
        "sampled_rms_uv": math.sqrt(total_variance(frequency, sampled)) * 1e6,
        "sample_tau_us": tau * 1e6,
        "cs_pf": cs * 1e12,
        "ch_pf": ch * 1e12,
        "vbg_v": point["vbg_v"],
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ValueError(f"{name} is not a finite number")
        print(f"{name} = {value:.6g}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"note: an estimate, .noise of the awake core at {temp:g} C as if it ran continuously, through the sample "
          f"network's measured response (resistor coefficient {coefficient:.4f} applied), sampled each frame through "
          f"the share recursion (a = {a:.4f}), plus kT/Ch; ngspice CPU {cpu.ru_utime + cpu.ru_stime:.1f} s",
          file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
