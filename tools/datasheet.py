#!/usr/bin/env python3
"""Erdo datasheet: doc/datasheet.md and its plots from one signoff run of every configuration.

    python3 tools/datasheet.py --commit HASH [--run build/signoff] [--out doc]

Reads each configuration's spec/values.csv and the benches' own outputs in their run folders
(tempco and model points, the power bench's waveforms, the noise density), fills
doc/datasheet.in.md and writes doc/datasheet.md with the plots beside it. HASH names the commit
whose run this is. Anything missing stops the script.
"""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")
PERIOD = 1 / 32768
T_CLOCK = 20e-6


class DatasheetError(Exception):
    pass


# Electrical characteristics: label, conditions, rows whose points it spans, source, digits.
# "circuit" is the whole macro on transistors with erdo_bgr and erdo_sh as their extracted
# layouts and the other cells as schematics.
CHARACTERISTICS = [
    ("Held VREF", "every corner, 40 mismatch samples each", ["vref", "vref_mc"], "circuit", 4),
    ("Box tempco, 0 to 70 C", "each corner's process and supply", ["tempco"], "circuit", 3),
    ("Line regulation, 1.62 to 1.98 V", "each corner's process and temperature", ["line"], "circuit", 3),
    ("Steady held shift", "70 C, ff", ["shift"], "extracted", 3),
    ("Average supply current, analog", "1.8 V, 27 C, tt", ["iavg"], "circuit", 3),
    ("Wake time after E1", "every corner, 40 mismatch samples each", ["wake", "wake_mc"], "circuit", 3),
    ("Wake time, Ch starting at VDD", "every corner", ["wake_high"], "circuit", 3),
    ("Wake time, release 5 ns after an edge", "from that edge, Ch at 0 V", ["wake_late"], "circuit", 3),
    ("Wake time, release 5 ns after an edge", "from that edge, Ch at VDD", ["wake_late_high"], "circuit", 3),
    ("First-refresh overshoot", "Ch from 0 V, 40 mismatch samples each", ["overshoot", "overshoot_mc"], "circuit", 3),
    ("First-refresh dip", "Ch from VDD", ["overshoot_high"], "circuit", 3),
    ("Buffer settling", "regular wakes of the start bench", ["settle"], "circuit", 3),
    ("VREF move in a short power-down", "1 us and 100 us, in sleep and in a share", ["pd_dip"], "circuit", 3),
    ("Missed wakes", "supply ramp, long power-down, regular wakes", ["startup"], "circuit", 3),
    ("Bandgap loop phase margin", "every corner", ["pm_bgr"], "circuit", 3),
    ("Buffer phase margin", "worst load", ["pm_buf"], "circuit", 3),
    ("Held noise", "70 C, estimate", ["noise"], "model", 3),
    ("Model against transistors, VREF", "0 to 70 C", ["model"], "model", 3),
    ("Sample and share charge", "net charge left on Cs and Ch", ["injection"], "extracted", 3),
    ("Sequencer setup slack", "slow and fast, 5% derate", ["logic_setup"], "routed", 4),
    ("Sequencer hold slack", "slow and fast, 5% derate", ["logic_hold"], "routed", 4),
    ("Sequencer routing violations", "stock flow", ["logic_route"], "routed", 3),
    ("Sequencer supply current", "32.768 kHz, 1.8 V, tt", ["seq_current"], "routed", 3),
]
SOURCES = {
    "circuit": "transistors, erdo_bgr and erdo_sh extracted",
    "extracted": "extracted layout",
    "model": "model",
    "routed": "routed netlist",
}


def read_values(path):
    """values.csv as {row: [(where, value, unit, netlist)]}."""
    try:
        with open(path, newline="") as stream:
            table = list(csv.reader(stream))
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    if not table or table[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}: not a signoff values table")
    rows = {}
    for line, record in enumerate(table[1:], start=2):
        if len(record) != 5:
            raise DatasheetError(f"{path}:{line}: {len(record)} fields")
        name, where, value, unit, netlist = record
        try:
            number = float(value)
        except ValueError:
            raise DatasheetError(f"{path}:{line}: {value!r} is not a number") from None
        if not math.isfinite(number):
            raise DatasheetError(f"{path}:{line}: {value}")
        rows.setdefault(name, []).append((where, number, unit, netlist))
    return rows


def span(rows, names):
    """Least, nominal tt and greatest value over every point of the named rows."""
    points = []
    for name in names:
        if name not in rows:
            raise DatasheetError(f"row {name} has no values in this run")
        points += rows[name]
    values = [value for _, value, _, _ in points]
    nominal = [value for where, value, _, _ in points if where.split()[0] == "tt" and "sample" not in where]
    return min(values), (nominal[0] if nominal else None), max(values), points[0][2]


def number(value, digits):
    if value is None:
        return ""
    if value == 0:
        return "0"
    return f"{value:.{digits}g}"


def characteristics_table(rows, limits):
    lines = ["| parameter | conditions | min | typ | max | limit | unit | source |", "|---|---|---|---|---|---|---|---|"]
    for label, conditions, names, source, digits in CHARACTERISTICS:
        least, nominal, greatest, unit = span(rows, names)
        lines.append(f"| {label} | {conditions} | {number(least, digits)} | {number(nominal, digits)} | "
                     f"{number(greatest, digits)} | {limits.get(names[0], '')} | {unit} | {SOURCES[source]} |")
    return "\n".join(lines)


def row_limits(config_path):
    """{row: 'at most 50'} from a configuration and the files it includes, read as TOML."""
    import tomllib

    limits = {}
    pending = [Path(config_path)]
    while pending:
        path = pending.pop()
        data = tomllib.loads(path.read_text())
        if "include" in data:
            pending.append(ROOT / data["include"])
        for row in data.get("spec", []):
            words = []
            if "min" in row:
                words.append(f"at least {row['min']:g}")
            if "max" in row:
                words.append(f"at most {row['max']:g}")
            limits[row["name"]] = " and ".join(words)
    return limits


def printed(log_path):
    """The 'name = number' lines of a command bench's output."""
    try:
        text = Path(log_path).read_text()
    except OSError as error:
        raise DatasheetError(f"{log_path}: {error.strerror}") from None
    values = {}
    for match in re.finditer(r"^(\w+) = (\S+)\s*$", text, re.M):
        try:
            value = float(match.group(2))
        except ValueError:
            raise DatasheetError(f"{log_path}: {match.group(0)!r} is not a figure") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{log_path}: {match.group(0)!r}")
        values[match.group(1)] = value
    if not values:
        raise DatasheetError(f"{log_path}: no figures")
    return values


def command_log(run, config, bench, point):
    folder = Path(run) / config / "spec" / bench / point
    for name in ("command.log", "run.log"):
        if (folder / name).exists():
            return folder / name
    raise DatasheetError(f"{folder} holds no log")


def tempco_points(run, corner):
    values = printed(command_log(run, "erdo", "tempco", corner))
    points = sorted((float(match.group(1)), value) for name, value in values.items()
                    if (match := re.fullmatch(r"vref_t(\d+)c_v", name)))
    if len(points) < 2:
        raise DatasheetError(f"tempco at {corner}: fewer than two temperature points")
    return points


def model_curve(run, corner):
    path = Path(run) / "erdo" / "spec" / "model" / corner / "model_curve.csv"
    try:
        with open(path, newline="") as stream:
            table = list(csv.DictReader(stream))
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    if not table:
        raise DatasheetError(f"{path} is empty")
    return table


def read_columns(path, count):
    """An ngspice wrdata file of count vectors: time and each vector's values."""
    import numpy as np

    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 2 * count:
        raise DatasheetError(f"{path}: expected {2 * count} columns")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


def noise_density(run, corner):
    import numpy as np

    path = Path(run) / "erdo" / "spec" / "noise" / f"{corner}_temp_70" / "noise_density.txt"
    try:
        data = np.loadtxt(path, comments="#", ndmin=2)
    except (OSError, ValueError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    if data.shape[1] < 2 or len(data) < 2:
        raise DatasheetError(f"{path}: expected frequency and density columns")
    return data[:, 0], data[:, 1]


# plots

def new_figure(height=3.2, **layout):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, height), dpi=100, **layout)
    return plt, figure, axes


def plot_vref_temperature(run, out):
    plt, figure, axes = new_figure()
    colours = {"tt": "tab:blue", "ss": "tab:orange", "ff": "tab:green"}
    for corner in CORNERS:
        points = tempco_points(run, corner)
        axes.plot([t for t, _ in points], [v * 1e3 for _, v in points], "o", color=colours[corner],
                  label=f"{corner}, transistors")
        curve = model_curve(run, corner)
        temps = [float(row["temp_c"]) for row in curve if row.get("model_vref_v")]
        model = [float(row["model_vref_v"]) * 1e3 for row in curve if row.get("model_vref_v")]
        axes.plot(temps, model, "-", color=colours[corner], label=f"{corner}, model")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("held VREF (mV)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=3)
    figure.tight_layout()
    figure.savefig(out / "erdo_vref_temperature.png")
    plt.close(figure)


def plot_first_refresh(signals, out):
    import numpy as np

    time, (_, vref, en, samp, share, _) = signals
    start = T_CLOCK - 1e-6
    window = (time >= start) & (time <= T_CLOCK + 8 * PERIOD)
    micro = (time[window] - start) * 1e6
    plt, figure, (top, bottom) = new_figure(4.0, nrows=2, sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    top.plot(micro, vref[window] * 1e3, color="tab:blue")
    top.set_ylabel("VREF (mV)")
    top.grid(True, alpha=0.3)
    supply = np.max(en[window])
    for offset, (name, trace) in enumerate((("EN", en), ("SAMP", samp), ("SHARE", share))):
        bottom.plot(micro, trace[window] / supply * 0.8 + 2 - offset, label=name)
        bottom.text(micro[-1], 2 - offset + 0.3, name, fontsize=7, ha="right")
    bottom.set_yticks([])
    bottom.set_xlabel("time after the PD release (us)")
    figure.tight_layout()
    figure.savefig(out / "erdo_first_refresh.png")
    plt.close(figure)


def awake_current_ua(signals):
    """Mean supply current over the third regular frame's three awake cycles."""
    time, (current, *_) = signals
    start = T_CLOCK + 983 * PERIOD
    awake = (time >= start) & (time <= start + 3 * PERIOD)
    if awake.sum() < 10:
        raise DatasheetError("the power bench's waveform does not cover the third regular wake")
    import numpy as np

    charge = np.trapezoid(current[awake], time[awake])
    return float(-charge / (time[awake][-1] - time[awake][0])) * 1e6


def plot_supply_current(signals, out):
    """Supply current over the third regular frame, averaged over each clock cycle."""
    import numpy as np

    time, (current, *_) = signals
    start = T_CLOCK + 983 * PERIOD - 0.2e-6
    edges = start + np.arange(328 + 1) * PERIOD
    charge = np.interp(edges, time, np.concatenate([[0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)]))
    mean = -np.diff(charge) / PERIOD
    plt, figure, axes = new_figure()
    axes.step((edges[:-1] - start) * 1e3, np.maximum(mean, 1e-12) * 1e9, where="post")
    axes.set_yscale("log")
    axes.set_xlabel("time in the frame (ms)")
    axes.set_ylabel("supply current, cycle mean (nA)")
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "erdo_supply_current.png")
    plt.close(figure)


def plot_noise(run, out):
    plt, figure, axes = new_figure()
    for corner in CORNERS:
        frequency, density = noise_density(run, corner)
        axes.loglog(frequency, density * 1e9, label=f"{corner}, 70 C")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("VBUF noise (nV/rtHz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "erdo_noise_density.png")
    plt.close(figure)


def fill(template, fields):
    def replace(match):
        name = match.group(1)
        if name not in fields:
            raise DatasheetError(f"the template names {name}, which the run does not give")
        return str(fields[name])

    return re.sub(r"\{\{(\w+)\}\}", replace, template)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--commit", required=True, help="the commit whose CI run made the figures")
    parser.add_argument("--run", default="build/signoff", help="signoff's build folder (default: %(default)s)")
    parser.add_argument("--out", default="doc", help="folder for datasheet.md and its plots (default: %(default)s)")
    arguments = parser.parse_args(argv)
    run, out = Path(arguments.run), Path(arguments.out)

    rows = read_values(run / "erdo" / "spec" / "values.csv")
    for config in ("erdo_bgr", "erdo_sh"):
        rows.update({f"{config}_{name}": points
                     for name, points in read_values(run / config / "spec" / "values.csv").items()})
    limits = row_limits(ROOT / "signoff" / "erdo.toml")
    flow = printed(command_log(run, "erdo", "flow", "tt"))
    model = {corner: printed(command_log(run, "erdo", "model", corner)) for corner in CORNERS}
    noise = {corner: printed(command_log(run, "erdo", "noise", f"{corner}_temp_70")) for corner in CORNERS}
    signals = read_columns(run / "erdo" / "spec" / "power" / "tt" / "power_signals.txt", 6)

    plot_vref_temperature(run, out)
    plot_first_refresh(signals, out)
    plot_supply_current(signals, out)
    plot_noise(run, out)

    analog = rows["iavg"][0][1]
    awake = awake_current_ua(signals)
    fields = {
        "commit": arguments.commit,
        "characteristics": characteristics_table(rows, limits),
        "iavg_na": f"{analog:.1f}",
        "seq_na": f"{flow['seq_current_na']:.1f}",
        "total_na": f"{analog + flow['seq_current_na']:.1f}",
        "recovery_ns": f"{flow['pd_recovery_ns']:.2f}",
        "removal_ns": f"{flow['pd_removal_ns']:.2f}",
        "setup_ns": f"{flow['setup_ns']:.1f}",
        "hold_ns": f"{flow['hold_ns']:.3f}",
        "bgr_area": f"{rows['erdo_bgr_area'][0][1]:,.0f}",
        "sh_area": f"{rows['erdo_sh_area'][0][1]:,.0f}",
        "noise_tt": f"{noise['tt']['held_uv']:.0f}",
        "noise_worst": f"{max(values['held_uv'] for values in noise.values()):.0f}",
        "model_worst": f"{max(values['vref_err_mv'] for values in model.values()):.2f}",
        "awake_ua": f"{awake:.1f}",
        "dip_pct": f"{max(value for _, value, _, _ in rows['pd_dip']):.3f}",
    }
    template = (ROOT / "doc" / "datasheet.in.md").read_text()
    (out / "datasheet.md").write_text(fill(template, fields))
    print(f"wrote {out / 'datasheet.md'} and its plots from {run}")


if __name__ == "__main__":
    try:
        main()
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
