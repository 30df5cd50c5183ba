# Sequencer testbench and reset test in Icarus

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

from amux.record import MeasureError

RTL = Path("rtl/amux_seq.sv")
RTL_SOURCES = (RTL, Path("rtl/amux_clock_gate.sv"))
MODEL = Path("model/amux_model.sv")
PARAMS = Path("model/params_tt.txt")
BENCH = Path("benches/seq_bench.sv")
RESET_BENCH = Path("benches/seq_reset.sv")
GATES = Path("build/flow/results/sky130hd/amux_seq/base/6_final.v")
CELL_FOLDER = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
CELL_FILES = ("primitives.v", "sky130_fd_sc_hd.v")
WORK = Path("build/seq_bench")
CHECK_NAMES = (
    "one_select",
    "select_gap",
    "select_in_hold",
    "track_time",
    "scan_order",
    "channel_report",
    "held_value",
    "stopped",
    "reset_state",
    "known_outputs",
    "mask_at_break",
)
COMPILE_TIMEOUT = 300
RUN_TIMEOUT = 600
SHOWN = 12

FAIL_LINE = re.compile(r"FAIL (\w+) at (\d+(?:\.\d+)?) ns: (.+)")
CHECK_LINE = re.compile(r"CHECK (\w+) run (\d+) failed (\d+)")
SUMMARY_LINE = re.compile(r"SUMMARY checks (\d+) failures (\d+) samples (\d+) tracks (\d+)")
UNKNOWN_LINE = re.compile(r"UNKNOWN (\d+) bits at (\d+(?:\.\d+)?) ns, (.+)")
RESET_LINE = re.compile(r"RESET points (\d+) unknown (\d+)")
KEYWORDS = ("FAIL", "CHECK", "SUMMARY", "UNKNOWN", "RESET")
SIMULATOR_ERRORS = re.compile(r"^(FATAL|ERROR|Error|VVP error)\b|^\S+:\d+: error", re.MULTILINE)


class Miss(NamedTuple):
    check: str
    time_ns: float
    text: str


class BenchResult(NamedTuple):
    failures: int
    checks: int
    samples: int
    tracks: int
    runs: dict
    failed: dict
    misses: list


class ResetResult(NamedTuple):
    points: int
    unknown: int
    lines: list


def keyword_lines(text, name):
    if not text.strip():
        raise MeasureError(f"{name}: the log is empty")
    found = SIMULATOR_ERRORS.search(text)
    if found:
        line = text[found.start():].splitlines()[0]
        raise MeasureError(f"{name}: the simulator reported '{line}'")
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if line.split(" ", 1)[0] in KEYWORDS:
            yield number, line


def parse_bench(text):
    runs, failed, misses, summary = {}, {}, [], None

    # Read the misses, the table of checks and the summary
    for number, line in keyword_lines(text, "seq_bench"):
        if summary is not None:
            raise MeasureError(f"seq_bench line {number}: '{line}' follows the summary")
        if match := FAIL_LINE.fullmatch(line):
            misses.append(Miss(match[1], float(match[2]), match[3]))
        elif match := CHECK_LINE.fullmatch(line):
            if match[1] in runs:
                raise MeasureError(f"seq_bench line {number}: check {match[1]} is listed twice")
            runs[match[1]] = int(match[2])
            failed[match[1]] = int(match[3])
        elif match := SUMMARY_LINE.fullmatch(line):
            summary = tuple(int(group) for group in match.groups())
        else:
            raise MeasureError(f"seq_bench line {number}: cannot read '{line}'")
    if summary is None:
        raise MeasureError("seq_bench: no summary line, so the bench did not finish")
    checks, failures, samples, tracks = summary

    # Refuse a table that misses, adds or skips a check
    missing = [name for name in CHECK_NAMES if name not in runs]
    if missing:
        raise MeasureError(f"seq_bench: no result for {', '.join(missing)}")
    unknown = sorted(set(runs) - set(CHECK_NAMES))
    if unknown:
        raise MeasureError(f"seq_bench: unknown checks {', '.join(unknown)}")
    idle = [name for name in CHECK_NAMES if runs[name] == 0]
    if idle:
        raise MeasureError(f"seq_bench: {', '.join(idle)} never ran")
    for name in CHECK_NAMES:
        if failed[name] > runs[name]:
            raise MeasureError(f"seq_bench: {name} failed {failed[name]} of {runs[name]} times")

    # Hold the table, the summary and the misses to each other
    if sum(runs.values()) != checks:
        raise MeasureError(f"seq_bench: the checks add up to {sum(runs.values())}, the summary says {checks}")
    if sum(failed.values()) != failures:
        raise MeasureError(f"seq_bench: the failures add up to {sum(failed.values())}, the summary says {failures}")
    for name in CHECK_NAMES:
        listed = sum(1 for miss in misses if miss.check == name)
        if listed != failed[name]:
            raise MeasureError(f"seq_bench: {name} lists {listed} misses against {failed[name]} failures")
    strays = sorted({miss.check for miss in misses} - set(CHECK_NAMES))
    if strays:
        raise MeasureError(f"seq_bench: misses of unknown checks {', '.join(strays)}")
    if samples != runs["held_value"]:
        raise MeasureError(f"seq_bench: {samples} samples against {runs['held_value']} held-value checks")
    if tracks == 0:
        raise MeasureError("seq_bench: the sequencer never tracked")
    return BenchResult(failures, checks, samples, tracks, runs, failed, misses)


def parse_reset(text, name):
    lines, result = [], None
    for number, line in keyword_lines(text, name):
        if result is not None:
            raise MeasureError(f"{name} line {number}: '{line}' follows the result")
        if match := UNKNOWN_LINE.fullmatch(line):
            lines.append((int(match[1]), line))
        elif match := RESET_LINE.fullmatch(line):
            result = (int(match[1]), int(match[2]))
        else:
            raise MeasureError(f"{name} line {number}: cannot read '{line}'")
    if result is None:
        raise MeasureError(f"{name}: no result line, so the test did not finish")
    points, unknown = result
    if points == 0:
        raise MeasureError(f"{name}: no output was probed")
    listed = sum(count for count, _ in lines)
    if listed != unknown:
        raise MeasureError(f"{name}: the probes list {listed} unknown bits, the result says {unknown}")
    return ResetResult(points, unknown, [line for _, line in lines])


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise MeasureError(f"{name} is not on PATH")
    return path


def need(path, hint=""):
    if not Path(path).is_file():
        raise MeasureError(f"{path} is missing{hint}")


def execute(command, timeout, what):
    print(f"seqbench: {what}", flush=True)
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{what} took longer than {timeout} s") from None
    if result.returncode != 0:
        tail = (result.stdout + result.stderr)[-3000:]
        raise MeasureError(f"{what} exited {result.returncode}:\n{tail}")
    if result.stderr.strip():
        print(result.stderr.strip())
    return result.stdout


def simulate(sources, top, work, name, defines=(), plusargs=()):
    image = work / f"{name}.vvp"
    command = [tool("iverilog"), "-g2012", "-s", top, "-o", str(image)]
    command += [f"-D{define}" for define in defines]
    execute(command + [str(source) for source in sources], COMPILE_TIMEOUT, f"compiling {name}")
    text = execute([tool("vvp"), "-n", str(image), *plusargs], RUN_TIMEOUT, f"running {name}")
    (work / f"{name}.log").write_text(text)
    return text


def work_folder(argument):
    folder = Path(argument or os.environ.get("SIGNOFF_DIR") or WORK)
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run_bench(model, params, work):
    for path in (*RTL_SOURCES, BENCH):
        need(path)
    need(model, ", so the bench has no model to drive")
    need(params, ", so the model has no parameters")
    text = simulate([BENCH, *RTL_SOURCES, model], "seq_bench", work, "seq_bench", plusargs=[f"+amux_params={params}"])

    # Show the bench's progress and its first misses
    for line in text.splitlines():
        if line.startswith("seq_bench:"):
            print(line)
    result = parse_bench(text)
    for miss in result.misses[:SHOWN]:
        print(f"miss: {miss.check} at {miss.time_ns:.3f} ns, {miss.text}")
    if len(result.misses) > SHOWN:
        print(f"miss: {len(result.misses) - SHOWN} more in {work / 'seq_bench.log'}")
    for name in CHECK_NAMES:
        print(f"check {name:<16} {result.runs[name]:>8} run {result.failed[name]:>6} failed")

    print(f"failures = {result.failures}")
    print(f"checks = {result.checks}")
    print(f"samples = {result.samples}")
    print(f"tracks = {result.tracks}")
    return result


def cell_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasureError("PDK_ROOT is not set, so the kit's cell models cannot be found")
    folder = Path(root) / CELL_FOLDER
    for name in CELL_FILES:
        need(folder / name)
    return [folder / name for name in CELL_FILES]


def run_reset(work):
    for path in (*RTL_SOURCES, RESET_BENCH):
        need(path)
    need(GATES, " (make seq routes the sequencer)")
    for source in RTL_SOURCES:
        if GATES.stat().st_mtime < source.stat().st_mtime:
            raise MeasureError(f"{GATES} is older than {source} (make seq routes it again)")
    text = simulate([RESET_BENCH, *RTL_SOURCES], "seq_reset", work, "seq_reset_rtl")
    rtl = parse_reset(text, "seq_reset on the RTL")

    # Routed gate netlist with the kit's functional cell models, unit delays
    defines = ("FUNCTIONAL", "UNIT_DELAY=#1")
    text = simulate([RESET_BENCH, GATES, *cell_models()], "seq_reset", work, "seq_reset_gates", defines)
    gates = parse_reset(text, "seq_reset on the gate netlist")

    for view, result in (("rtl", rtl), ("gates", gates)):
        for line in result.lines[:SHOWN]:
            print(f"{view}: {line}")
        print(f"{view}: {result.points} probes of 8 output bits, {result.unknown} unknown")
    print(f"unknown_outputs_rtl = {rtl.unknown}")
    print(f"unknown_outputs_gates = {gates.unknown}")
    print(f"unknown_outputs = {rtl.unknown + gates.unknown}")
    return rtl, gates


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m amux.seqbench")
    parser.add_argument("test", choices=("bench", "reset"))
    parser.add_argument("--model", default=str(MODEL), help="real-number model of the multiplexer")
    parser.add_argument("--params", default=str(PARAMS), help="the model's parameter file")
    parser.add_argument("--work", help="folder for the simulator's files (default $SIGNOFF_DIR)")
    options = parser.parse_args(arguments)
    try:
        work = work_folder(options.work)
        if options.test == "bench":
            run_bench(Path(options.model), Path(options.params), work)
        else:
            run_reset(work)
    except (MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
