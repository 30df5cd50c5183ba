# Datasheet generator

import argparse
import csv
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from amux.held import falling_edges, held_samples, rising_edges  # noqa: E402
from amux.rawfile import read_vectors  # noqa: E402
from amux.record import MeasureError, printed_figures  # noqa: E402
from amux.spectrum import coherent_spectrum  # noqa: E402

INPUT_LOW = 0.4
INPUT_HIGH = 1.4
RECORD = 128
WARMUP = 8
SIGNAL_BIN = 13
SETTLE_LONG_UP = 7
SETTLE_GUARD = 5e-9
README_BEGIN = "<!-- results table: written by doc/datasheet.py -->"
README_END = "<!-- end of results table -->"
FIGURE_DPI = 100
FIGURE_SIZE = (6.4, 3.4)

# Rows in the order of the electrical characteristics
ROWS = (
    ("function", "Scan residual from a straight line", "four channels, round-robin, twice"),
    ("function_typical", "Scan residual, tt over supply and temperature", "1.62 and 1.98 V, -40 and 85 C"),
    ("function_mismatch", "Scan residual with mismatch", "five fixed seeds at tt"),
    ("scan_gain", "Gain, held sample against input", "scan inputs 0.42 to 1.38 V"),
    ("scan_intercept", "Pedestal, intercept from vdd (untrimmed)", "scan inputs 0.42 to 1.38 V"),
    ("sfdr", "SFDR, 128 points", "1 Vpp, 0.4 to 1.4 V, 1.015625 MHz, 10 MS/s"),
    ("sfdr_typical_stretch", "SFDR at tt, stretch goal", "as above"),
    ("model_sfdr_4096", "SFDR, 4096 points", "1 Vpp, 10 MS/s, model"),
    ("model_agreement", "Model SFDR against transistors", "same 128-point record, tt"),
    ("crosstalk", "Crosstalk from the off channels", "0.9 V selected, 1 Vpp on the others"),
    ("settling", "Settling error 40 ns after a full-scale step", "channel to channel, both directions"),
    ("settling_hot_slow", "Settling error at ss, 1.62 V, 85 C", "as above, R and C high"),
    ("rc_time_constant", "Track time constant", "100 ohm source, ESD, T-switch, 2 pF"),
    ("pad_leakage", "Pad leakage of an off channel", "85 C, 0.4 to 1.4 V"),
    ("supply_power", "Supply power", "10 MS/s, four channels, sequencer included"),
    ("gate_stress", "Oxide voltage over the supply, every device", "power-up and scan"),
    ("switch_stress", "Oxide voltage over the supply, amux_sw", "power-up and scan"),
    ("channel_stress", "Oxide voltage over the supply, one channel's amux_sw", "power-up and four full-scale steps"),
    ("own_device_stress", "Oxide voltage over the supply, hand-made devices and comparator load", "power-up and scan"),
    ("cold_high_supply_stress", "Oxide voltage over the supply, hand-made devices and comparator load, 1.98 V, -40 C", "one channel, power-up and four full-scale steps; tt, and ff with R and C low"),
    ("first_track_stress", "Oxide voltage over the supply, hand-made devices and comparator load, fast power-up", "20 ns supply ramp with rst_n low, first track on a 1.4 V pad, first track after a 300 ns reset"),
    ("reset_stress", "Oxide voltage over the supply, reset and stop in a track", "rst_n 21 ns, scan_en 11 ns into a track"),
    ("reset_own_device_stress", "Oxide voltage over the supply, hand-made devices and comparator load, reset and stop", "rst_n 21 ns, scan_en 11 ns into a track"),
    ("well_forward_operating", "P-well forward bias in operation", "from the first track on"),
    ("reset_well_forward", "P-well forward bias, reset and stop in a track", "from the first track on"),
    ("boost_ratio_low", "Boost ratio, lowest", "0.4 V to the supply"),
    ("boost_ratio_high", "Boost ratio, highest", "0.4 V to the supply"),
    ("boost_time", "Boost completion after a 0.3 V step, g within 20 mV", "one channel, 100 ohm source, 0.4 to 1.4 V"),
    ("hold_nonlinear_cap", "Capacitance change on hold, Ch aside", "over the hold range"),
    ("clock_gap", "Smallest gap between clock generator edges", ""),
    ("well_release", "trkb rise after trk fall", ""),
    ("reset_well_release", "trkb rise after trk fall, reset in a track", ""),
    ("sequencer_bench", "Sequencer bench failures", "RTL and model"),
    ("sequencer_reset", "Unknown outputs after reset", "Icarus"),
    ("sequencer_routing", "Routing and antenna violations", "stock OpenROAD flow"),
    ("sequencer_setup_slow", "Setup slack, slow corner", "5% derate"),
    ("sequencer_hold_slow", "Hold slack, slow corner", "5% derate"),
    ("sequencer_setup_fast", "Setup slack, fast corner", "5% derate"),
    ("sequencer_hold_fast", "Hold slack, fast corner", "5% derate"),
)

# Benches whose figures come from the logic or its flow
LOGIC_VIEWS = {"seq_bench": "RTL with the model", "seq_reset": "RTL and gates", "seq_flow": "routed layout"}


class DatasheetError(Exception):
    pass


def progress(text):
    print(f"datasheet: {text}", flush=True)


def need(path):
    if not path.exists():
        raise DatasheetError(f"{path} is missing")
    return path


# Read the configuration's rows
def load_config(config):
    rows = {}
    corners = {}
    stack = [config]
    while stack:
        path = stack.pop()
        data = tomllib.loads(need(path).read_text())
        if "include" in data:
            stack.append(ROOT / data["include"])
        for row in data.get("spec", []):
            rows[row["name"]] = dict(row, project=not path.name.endswith(".limits.toml"))
        for corner in data.get("corner", []):
            corners[corner["name"]] = corner
    if "tt" not in corners:
        raise DatasheetError(f"{config} names no tt corner")
    return rows, corners


def corner_table(corners):
    lines = ["| Corner | Process, supply, temperature, passives |", "|---|---|"]
    for name, corner in corners.items():
        lines.append(f"| {name} | {corner_text(corner)} |")
    return "\n".join(lines)


def corner_text(corner):
    text = f"{corner['process']}, {corner['vdd']:.2f} V, {corner['temp']} C"
    if "res" in corner:
        text += f", R and C {corner['res']}"
    return text


def load_values(run):
    values = {}
    with need(run / "spec" / "values.csv").open() as handle:
        reader = csv.DictReader(handle)
        for field in ("row", "where", "value", "unit"):
            if field not in (reader.fieldnames or []):
                raise DatasheetError(f"values.csv has no column {field}")
        for entry in reader:
            try:
                value = float(entry["value"])
            except ValueError as error:
                raise DatasheetError(f"values.csv: {entry['row']} at {entry['where']}: {error}") from None
            values.setdefault(entry["row"], []).append((entry["where"], value, entry["unit"]))
    return values


def load_report(run):
    report = json.loads(need(run / "report.json").read_text())
    status = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    return report, status


def bench_figures(path):
    return printed_figures(need(path).read_text())


def pending_rows():
    rows = {}
    for line in need(ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip():
            key, _, reason = line.partition(" ")
            rows[key] = reason.strip()
    return rows


# Decide each bench's view from the netlist that the run simulated
def bench_view(run, bench):
    if bench in LOGIC_VIEWS:
        return LOGIC_VIEWS[bench]
    if bench == "model":
        return "model (amux_sw extracted)"
    folders = sorted((run / "spec" / bench).glob("*/cells.spice"))
    if not folders:
        raise DatasheetError(f"the run has no netlist for bench {bench}")
    text = folders[0].read_text()
    if "extracted by the project" in text:
        return "extracted (amux_sw)"
    return "schematic"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def number(value):
    magnitude = abs(value)
    if magnitude >= 100:
        return f"{value:.1f}"
    if magnitude >= 10:
        return f"{value:.2f}"
    if magnitude >= 1:
        return f"{value:.3f}"
    return f"{value:.3g}"


def corner_of(where):
    return where.split()[0]


def within(row, value):
    return row.get("min", -np.inf) <= value <= row.get("max", np.inf)


def row_status(name, row, item, pending, found):
    # Stretch rows are printed by signoff but carry no item
    if row.get("stretch"):
        if not found:
            return "not measured (stretch)"
        met = all(within(row, value) for _, value, _ in found)
        return "met (stretch)" if met else "missed (stretch)"
    if item is None:
        raise DatasheetError(f"the run's report has no row {name}")
    if item["status"] == "pass":
        return "met"
    if f"amend_mux:spec:{name}" in pending:
        return "open, listed"
    return "missed"


# Electrical characteristics
def characteristics(rows, values, status, pending, run):
    lines = [
        "| Parameter | Conditions | Min | Typ | Max | Unit | Limit | View | Status |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    table = {}
    for name, parameter, conditions in ROWS:
        if name not in rows:
            raise DatasheetError(f"no row {name} in the configuration")
        row = rows[name]
        bench = row["figure"].split(".")[0]
        found = values.get(name, [])
        state = row_status(name, row, status.get(name), pending, found)
        unit = row.get("unit", "")
        if not found:
            lines.append(f"| {parameter} | {conditions} | | | | {unit} | {limit_text(row)} | | {state} |")
            continue
        numbers = [value for _, value, _ in found]
        typical = [value for where, value, _ in found if corner_of(where) == "tt"]
        if len(typical) != 1:
            typical = []
        view = bench_view(run, bench)
        table[name] = (found, view, state)
        lines.append(
            f"| {parameter} | {conditions} | {number(min(numbers))} | "
            f"{number(typical[0]) if typical else ''} | {number(max(numbers))} | {unit} | "
            f"{limit_text(row)} | {view} | {state} |"
        )
    return "\n".join(lines), table


# Results table of the README, corner by corner
def readme_table(rows, table, corners):
    lines = [
        f"| Row | Limit | {' | '.join(corners)} | View | Status |",
        "|---|---|" + "---|" * len(corners) + "---|---|",
    ]
    for name, parameter, _ in ROWS:
        row = rows[name]
        if name not in table:
            label = f"{name} (project row)" if row.get("project") else name
            lines.append(f"| {label} | {limit_text(row)} | {'| ' * len(corners)}| not measured |")
            continue
        found, view, state = table[name]
        cells = []
        for corner in corners:
            here = [value for where, value, _ in found if corner_of(where) == corner]
            if not here:
                cells.append("")
            elif len(here) == 1:
                cells.append(number(here[0]))
            else:
                cells.append(f"{number(min(here))} to {number(max(here))}")
        label = f"{name} (project row)" if row.get("project") else name
        lines.append(f"| {label} | {limit_text(row)} | {' | '.join(cells)} | {view} | {state} |")
    return "\n".join(lines)


def write_readme_table(text):
    readme = ROOT / "README.md"
    content = readme.read_text()
    if README_BEGIN not in content or README_END not in content:
        raise DatasheetError("README.md lacks the results table markers")
    head, rest = content.split(README_BEGIN, 1)
    _, tail = rest.split(README_END, 1)
    readme.write_text(f"{head}{README_BEGIN}\n{text}\n{README_END}{tail}")


# Clock generator edges of one sample period
EDGES = (
    ("t_req_r", "trk_req rises"),
    ("t_rst_f", "rst falls"),
    ("t_pre_f", "pre_b falls"),
    ("t_trkb_f", "trkb_k falls"),
    ("t_trk_r", "trk_k rises"),
    ("t_req_f", "trk_req falls"),
    ("t_pre_r", "pre_b rises (sampling instant)"),
    ("t_trk_f", "trk_k falls"),
    ("t_trkb_r", "trkb_k rises"),
    ("t_rst_r", "rst rises"),
)


def clock_edges(run, corner):
    log = need(run / "spec" / "clkgen" / corner / "run.log").read_text()
    edges = {}
    for name, _ in EDGES:
        match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
        if not match:
            raise DatasheetError(f"clkgen run.log at {corner} has no {name}")
        edges[name] = float(match.group(1))
    return edges


def timing_table(run, corners):
    edges = {corner: clock_edges(run, corner) for corner in corners}
    lines = ["| Edge | " + " | ".join(f"{corner} (ns)" for corner in corners) + " |", "|---|" + "---|" * len(corners)]
    for name, label in EDGES:
        cells = []
        for corner in corners:
            start = edges[corner]["t_req_f"] if EDGES.index((name, label)) >= 5 else edges[corner]["t_req_r"]
            cells.append(f"{(edges[corner][name] - start) * 1e9:.2f}")
        lines.append(f"| {label} | {' | '.join(cells)} |")
    return "\n".join(lines), edges["tt"]


def plot_timing(edges, path):
    start = edges["t_req_r"] - 10e-9
    period = 100e-9
    clock = [edges["t_req_r"] + 20e-9 * k for k in range(-1, 5)]

    def square(rise, fall, initial=0):
        times = [0.0, rise - start, rise - start, fall - start, fall - start, period]
        levels = [initial, initial, 1 - initial, 1 - initial, initial, initial]
        return np.array(times) * 1e9, levels

    # sel and valid follow the sequencer's clk, one period from the trk_req edges
    signals = [
        ("trk_req", square(edges["t_req_r"], edges["t_req_f"])),
        ("valid", square(edges["t_req_f"], edges["t_req_f"] + 20e-9)),
        ("sel, old", square(start, edges["t_req_f"] + 20e-9)),
        ("sel, new", square(edges["t_req_r"] + 80e-9, start + period)),
        ("rst", square(edges["t_rst_f"], edges["t_rst_r"], 1)),
        ("pre_b", square(edges["t_pre_f"], edges["t_pre_r"], 1)),
        ("trkb_k", square(edges["t_trkb_f"], edges["t_trkb_r"], 1)),
        ("trk_k", square(edges["t_trk_r"], edges["t_trk_f"])),
    ]
    figure, axis = plt.subplots(figsize=(6.4, 3.8))
    for index, (name, (times, levels)) in enumerate(signals):
        offset = (len(signals) - index) * 1.5
        axis.plot(times, np.array(levels) * 0.9 + offset, color="black", linewidth=1)
        axis.text(-2, offset + 0.3, name, ha="right", fontsize=8)
    for edge in clock:
        axis.axvline((edge - start) * 1e9, color="0.85", linewidth=0.6, zorder=0)
    axis.axvline((edges["t_pre_r"] - start) * 1e9, color="tab:red", linewidth=0.8, linestyle="--")
    axis.text((edges["t_pre_r"] - start) * 1e9 + 1, 0.6, "sampling", color="tab:red", fontsize=7)
    axis.set_xlim(0, period * 1e9)
    axis.set_yticks([])
    axis.set_xlabel("time in the sample period (ns), 20 ns clk grid in grey")
    axis.set_title("One sample period: clock generator edges from the clkgen bench (tt, schematic),\n"
                   "sel and valid as the sequencer's RTL times them", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=FIGURE_DPI)
    plt.close(figure)


# Held samples of the 128-point transistor record
def transistor_record(run, vdd):
    data = read_vectors(run / "spec" / "sfdr" / "tt" / "sfdr.raw", ("time", "hold", "trk_req"))
    samples = held_samples(data["time"], data["hold"], data["trk_req"], vdd)
    if samples.values.size < WARMUP + RECORD:
        raise DatasheetError(f"sfdr.raw gives {samples.values.size} held samples")
    return samples.values[WARMUP:WARMUP + RECORD]


def spectrum_db(values):
    amplitude = coherent_spectrum(values)
    peak = amplitude.max()
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.maximum(amplitude, peak * 1e-9) / peak)


def read_columns(path, names):
    with need(path).open() as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in names if name not in (reader.fieldnames or [])]
        if missing:
            raise DatasheetError(f"{path} lacks {', '.join(missing)}")
        rows = list(reader)
    if not rows:
        raise DatasheetError(f"{path} is empty")
    return {name: np.array([float(row[name]) for row in rows]) for name in names}


def plot_spectra(run, vdd, model_spectrum, path):
    transistor = spectrum_db(transistor_record(run, vdd))
    bins = np.arange(transistor.size) / RECORD * 10
    figure, (left, right) = plt.subplots(1, 2, figsize=FIGURE_SIZE, sharey=True)
    left.plot(bins[1:], transistor[1:], color="black", linewidth=0.8)
    left.set_title("128 points, transistors, tt", fontsize=9)
    left.set_xlabel("frequency (MHz)")
    left.set_ylabel("dB below the signal")
    model = read_columns(model_spectrum, ("frequency_hz", "level_dbc", "level_noise_dbc"))
    right.plot(model["frequency_hz"] / 1e6, model["level_noise_dbc"], color="0.7", linewidth=0.5,
               label="with estimated kT/C noise")
    right.plot(model["frequency_hz"] / 1e6, model["level_dbc"], color="tab:blue", linewidth=0.6,
               label="without noise")
    right.legend(fontsize=6, loc="upper right")
    right.set_title("4096 points, model, tt", fontsize=9)
    right.set_xlabel("frequency (MHz)")
    for axis in (left, right):
        axis.set_ylim(-160, 5)
        axis.grid(color="0.9")
    figure.tight_layout()
    figure.savefig(path, dpi=FIGURE_DPI)
    plt.close(figure)


def plot_sfdr_frequency(model_sweep, path):
    sweep = read_columns(model_sweep, ("frequency_hz", "sfdr_db"))
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    axis.semilogx(sweep["frequency_hz"] / 1e6, sweep["sfdr_db"], marker="o", color="tab:blue")
    axis.axhline(66, color="tab:red", linestyle="--", linewidth=0.8)
    axis.set_xlabel("input frequency (MHz)")
    axis.set_ylabel("SFDR (dB)")
    axis.set_title("SFDR against input frequency, 4096 points, model, tt", fontsize=9)
    axis.grid(color="0.9", which="both")
    figure.tight_layout()
    figure.savefig(path, dpi=FIGURE_DPI)
    plt.close(figure)


# Bottom plate during the first full-scale up-step
def plot_settling(run, vdd, path):
    data = read_vectors(run / "spec" / "settle" / "tt" / "settle.raw", ("time", "samp", "trk_req"))
    time = data["time"]
    rises = rising_edges(time, data["trk_req"], vdd / 2)
    falls = falling_edges(time, data["trk_req"], vdd / 2)
    if rises.size < SETTLE_LONG_UP + 1:
        raise DatasheetError(f"settle.raw has {rises.size} track requests")

    # Settled value from the long up-step track, short of its end kick
    long_end = falls[falls > rises[SETTLE_LONG_UP]][0] - SETTLE_GUARD
    final = float(np.interp(long_end, time, data["samp"]))

    # First up-step, up to the end of its track
    start = rises[1]
    stop = falls[falls > start][0]
    window = (time >= start) & (time <= stop)
    if window.sum() < 10:
        raise DatasheetError("settle.raw has too few points in the track window")
    elapsed = (time[window] - start) * 1e9
    samp = data["samp"][window]
    figure, (left, right) = plt.subplots(1, 2, figsize=FIGURE_SIZE)
    left.plot(elapsed, samp, color="black", linewidth=0.8)
    left.set_xlabel("time after trk_req rises (ns)")
    left.set_ylabel("samp (V)")
    left.set_title("0.4 V to 1.4 V, channel to channel", fontsize=9)
    right.semilogy(elapsed, np.maximum(np.abs(samp - final), 1e-6) * 1e3, color="black", linewidth=0.8)
    right.axhline(0.5, color="tab:red", linestyle="--", linewidth=0.8)
    right.set_xlabel("time after trk_req rises (ns)")
    right.set_ylabel("|samp - settled| (mV)")
    right.set_title("settle bench, tt, extracted amux_sw", fontsize=9)
    for axis in (left, right):
        axis.grid(color="0.9")
    figure.tight_layout()
    figure.savefig(path, dpi=FIGURE_DPI)
    plt.close(figure)


# Boost ratio from the driver bench
def boost_curve(run, corner, vdd):
    log = need(run / "spec" / "driver" / corner / "run.log").read_text()
    boosts = [float(value) for value in re.findall(r"^boost\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)]
    levels = [float(value) for value in re.findall(r"^level\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)]
    if not boosts or len(boosts) != len(levels):
        raise DatasheetError(f"driver run.log at {corner}: {len(boosts)} boosts, {len(levels)} levels")
    return np.array(levels), (np.array(boosts) - np.array(levels)) / vdd


def plot_boost(run, corners, path):
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    for (name, corner), style in zip(corners.items(), ("o-", "s--", "^:", "d-.")):
        levels, ratios = boost_curve(run, name, corner["vdd"])
        axis.plot(levels, ratios, style, label=corner_text(corner))
    axis.axhline(0.85, color="tab:red", linestyle="--", linewidth=0.8)
    axis.axhline(0.99, color="tab:red", linestyle="--", linewidth=0.8)
    axis.set_xlabel("input (V)")
    axis.set_ylabel("(g - in) / vdd")
    axis.set_title("Boost ratio, driver bench, extracted amux_sw", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(color="0.9")
    figure.tight_layout()
    figure.savefig(path, dpi=FIGURE_DPI)
    plt.close(figure)


def power_table(run):
    figures = bench_figures(run / "spec" / "power" / "tt" / "post.log")
    names = (
        ("sequencer_uw", "Sequencer (routed, kit cells extracted), clock pin included"),
        ("clock_pin_uw", "of which the clock pin, charged by the chip's clock driver"),
        ("clock_uw", "Clock generator"),
        ("channels_uw", "Four channels (drivers, T-switches, ESD)"),
        ("hold_uw", "Hold stage"),
        ("vdd_uw", "Drawn from vdd"),
        ("supply_uw", "Total, vdd and the clock pin"),
    )
    lines = ["| Block | Power at tt (uW) |", "|---|---|"]
    for key, label in names:
        if key not in figures:
            raise DatasheetError(f"power post.log has no {key}")
        lines.append(f"| {label} | {figures[key]:.1f} |")
    if "clock_pin_ff" not in figures:
        raise DatasheetError("power post.log has no clock_pin_ff")
    lines += ["", f"The clk pin presents {figures['clock_pin_ff']:.0f} fF, the charge of one rise over the supply."]
    return "\n".join(lines)


def hold_range(run, corners):
    lines = ["| Supply (corner) | Gain | Pedestal (mV) | hold for 1.4 V in | hold for 0.4 V in |", "|---|---|---|---|---|"]
    for corner, settings in corners.items():
        figures = bench_figures(run / "spec" / "scan" / corner / "post.log")
        for key in ("gain", "pedestal_mv"):
            if key not in figures:
                raise DatasheetError(f"scan post.log at {corner} has no {key}")
        vdd = settings["vdd"]
        pedestal = figures["pedestal_mv"] / 1e3
        low = vdd - figures["gain"] * INPUT_HIGH + pedestal
        high = vdd - figures["gain"] * INPUT_LOW + pedestal
        lines.append(
            f"| {vdd:.2f} V ({corner}) | {figures['gain']:.4f} | {figures['pedestal_mv']:+.1f} | "
            f"{low:.3f} V | {high:.3f} V |"
        )
    return "\n".join(lines)


# Long records that only the model carries
MODEL_FIGURES = (
    ("sfdr4096_db", "SFDR, 4096 points", "dB"),
    ("sndr4096_db", "SNDR, 4096 points, with estimated kT/C noise", "dB"),
    ("enob4096", "ENOB, 4096 points, with estimated kT/C noise", "bits"),
)


def model_table(run, corners):
    lines = [
        "The model also carries the records that are too long for transistors. Its noise is kT/C noise "
        "from a seeded generator sized from `.noise` of the hold stage, an estimate, because ngspice "
        "has no periodic noise analysis.",
        "",
        f"| Figure (model) | {' | '.join(corners)} | Unit |",
        "|---|" + "---|" * len(corners) + "---|",
    ]
    per_corner = {corner: bench_figures(run / "spec" / "model" / corner / "command.log") for corner in corners}
    for key, label, unit in MODEL_FIGURES:
        cells = []
        for corner in corners:
            if key not in per_corner[corner]:
                raise DatasheetError(f"model command.log at {corner} has no {key}")
            cells.append(number(per_corner[corner][key]))
        lines.append(f"| {label} | {' | '.join(cells)} | {unit} |")
    return "\n".join(lines)


def commit_of(run):
    try:
        return subprocess.run(
            ["git", "-C", str(run), "rev-parse", "--short", "HEAD"],
            check=True, capture_output=True, text=True,
        ).stdout.strip()
    except (subprocess.CalledProcessError, FileNotFoundError) as error:
        raise DatasheetError(f"cannot read the run's commit: {error}") from None


def main():
    parser = argparse.ArgumentParser(description="write doc/datasheet.md and its plots")
    parser.add_argument("--run", type=Path, required=True, help="signoff's folder of a whole run of amend_mux")
    parser.add_argument("--sw-run", type=Path, required=True, help="signoff's folder of the amux_sw run")
    parser.add_argument("--label", required=True, help="how the docs name the run")
    parser.add_argument("--readme", action="store_true", help="rewrite the README's results table too")
    arguments = parser.parse_args()
    run = arguments.run.resolve()
    doc = ROOT / "doc"

    progress(f"reading {run}")
    rows, corners = load_config(ROOT / "signoff" / "amend_mux.toml")
    typical = corners["tt"]["vdd"]
    values = load_values(run)
    report, status = load_report(run)
    pending = pending_rows()
    text, table = characteristics(rows, values, status, pending, run)
    progress(f"{len(table)} rows with figures, verdict {report['verdict']}")

    progress("writing plots")
    timing, edges = timing_table(run, corners)
    plot_timing(edges, doc / "datasheet_timing.png")
    model_tt = run / "spec" / "model" / "tt"
    plot_spectra(run, typical, model_tt / "model_spectrum_4096.csv", doc / "datasheet_spectrum.png")
    plot_sfdr_frequency(model_tt / "model_sfdr_frequency.csv", doc / "datasheet_sfdr_frequency.png")
    plot_settling(run, typical, doc / "datasheet_settling.png")
    plot_boost(run, corners, doc / "datasheet_boost.png")

    sw_report = json.loads(need(arguments.sw_run / "report.json").read_text())
    area = sw_report["figures"].get("amux_sw.area_um2")
    if area is None:
        raise DatasheetError("the amux_sw report has no area")

    template = need(doc / "datasheet.in.md").read_text()
    fields = {
        "run": arguments.label,
        "commit": commit_of(run),
        "verdict": report["verdict"],
        "characteristics": text,
        "timing": timing,
        "power": power_table(run),
        "hold_range": hold_range(run, corners),
        "corners": corner_table(corners),
        "model": model_table(run, corners),
        "area": f"{area:.0f}",
        "sw_verdict": sw_report["verdict"],
    }
    progress("writing doc/datasheet.md")
    (doc / "datasheet.md").write_text(template.format(**fields))
    if arguments.readme:
        progress("writing the README's results table")
        write_readme_table(readme_table(rows, table, corners))
    progress("done")


if __name__ == "__main__":
    try:
        main()
    except (DatasheetError, MeasureError, KeyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
