# Bench figure tests

import math
import re
from datetime import datetime
from pathlib import Path

import numpy as np
import pytest

from amux import MeasureError
from amux.post import (
    BOOST_LEVELS,
    DROOP_DELAY,
    FIRST_LEVELS,
    SCAN_INPUTS,
    post_boost,
    post_channel_stress,
    post_first_track,
    post_scan,
    post_settle,
    post_sfdr,
    post_stress,
    post_xtalk,
)
from amux.rawfile import read_raw
from amux.stress import ListingError

CASES = Path(__file__).parent / "cases"

VDD = 1.8
PERIOD = 100e-9
TRACK = 40e-9
EDGE = 0.2e-9
DELAY = 10e-9
ID_DELAY = 1e-9
UNIT = 10e-12
COARSE = 1e-9
FINE = 0.05e-9
GAIN = 0.98
PEDESTAL = 8e-3
WARMUP = 8
RECORD = 128
SIGNAL_BIN = 13
SETTLE_LOW = 0.4
SETTLE_HIGH = 1.4
SETTLE_RISES = (50e-9, 150e-9, 250e-9, 350e-9, 450e-9, 550e-9, 650e-9, 1110e-9, 1570e-9)
SETTLE_WIDTHS = (40e-9,) * 6 + (400e-9, 400e-9, 40e-9)
FIGURE = re.compile(r"(\w+) = (\S+)")


def snap(seconds):
    return np.round(np.asarray(seconds, dtype=float) / UNIT) * UNIT


def write_raw(path, vectors):
    names = list(vectors)
    lines = [
        "Title: synthetic bench record",
        f"Date: {datetime.now():%a %b %d %H:%M:%S  %Y}",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {vectors['time'].size}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Values:")
    table = np.column_stack([vectors[name] for name in names])
    for point, row in enumerate(table):
        lines.append(f" {point}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path.name}: {table.shape[0]} points of {', '.join(names[1:])}")
    return path


def bench(held, rises=None, widths=None, droop=0.0, logic=None, fine=()):
    held = np.asarray(held, dtype=float)
    if rises is None:
        rises = DELAY + PERIOD * np.arange(held.size + 1)
        widths = np.full(held.size + 1, TRACK)
    rises, widths = snap(rises), snap(widths)
    stop = snap(rises[-1] + widths[-1] + 10 * COARSE)
    levels = np.append(held, held[-1])

    # Build trk_req with finite edges
    request = [(0.0, 0.0)]
    for rise, width in zip(rises, widths):
        request += [(rise, 0.0), (rise + EDGE, VDD), (rise + width, VDD), (rise + width + EDGE, 0.0)]

    # Ramp while tracking, droop while holding
    hold = [(0.0, levels[0]), (rises[0], levels[0])]
    following = np.append(rises[1:], stop)
    for level, rise, width, end in zip(levels, rises, widths, following):
        settled = rise + width + EDGE
        hold += [(settled, level), (end, level - droop * (end - settled))]

    shapes = {"v(hold)": hold, "v(trk_req)": request}

    # Update ch_id just after each track ends, as the sequencer does on entering hold
    for name, bits in (logic or {}).items():
        shape = [(0.0, bits[0] * VDD)]
        for rise, width, before, after in zip(rises[1:], widths[1:], bits[:-1], bits[1:]):
            change = rise + width + EDGE + ID_DELAY
            shape += [(change, before * VDD), (change + EDGE, after * VDD)]
        shapes[name] = shape

    # Merge the grid, corners and fine windows
    ticks = [np.arange(0.0, stop, COARSE), [stop]]
    ticks += [[instant for instant, _ in shape] for shape in shapes.values()]
    ticks += [np.arange(start, end, FINE) for start, end in fine]
    time = np.unique(snap(np.concatenate(ticks)))
    vectors = {"time": time}
    for name, shape in shapes.items():
        corners = np.array(shape)
        vectors[name] = np.interp(time, snap(corners[:, 0]), corners[:, 1])
    return vectors


def figures(capsys):
    found = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " not in line:
            continue
        match = FIGURE.fullmatch(line.strip())
        if not match:
            pytest.fail(f"unparsed figure line {line!r}")
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            pytest.fail(f"unparsed figure value in {line!r}")
    print(", ".join(f"{name} {value:.6g}" for name, value in found.items()))
    return found


def run(post, folder, capsys, *names):
    post(folder, VDD)
    found = figures(capsys)
    absent = [name for name in names if name not in found]
    if absent:
        pytest.fail(f"{post.__name__} printed no {', '.join(absent)}")
    return found


def scan_record(channels, offsets=None, swap=False, gain=GAIN, pedestal=PEDESTAL, vdd=VDD, reported=None):
    inputs = np.array([SCAN_INPUTS[channel] for channel in channels])
    held = vdd + pedestal - gain * inputs
    for index, offset in (offsets or {}).items():
        held[index] += offset

    # Channel numbers as ch_id reports them, which a wiring fault can differ from
    reported = list(reported or channels) + [(reported or channels)[-1]]
    low = [channel & 1 for channel in reported]
    high = [channel >> 1 for channel in reported]
    if swap:
        low, high = high, low
    return bench(held, logic={"v(ch_id0)": low, "v(ch_id1)": high}), inputs, held


def fitted_line(inputs, held):
    slope, intercept = np.polyfit(inputs, held, 1)
    return slope, intercept, held - (slope * inputs + intercept)


def fitted_residual_mv(inputs, held):
    return float(np.max(np.abs(fitted_line(inputs, held)[2]))) * 1e3


ROUNDS = [0, 1, 2, 3] * 2
SCAN_FIGURES = ("gain", "pedestal_mv", "intercept_error_mv", "channel_offset_mv", "samples", "max_residual_mv")


def test_scan_inputs_are_uneven():
    steps = np.diff(SCAN_INPUTS)
    print(f"scan inputs {SCAN_INPUTS}, steps {np.round(steps, 3)}")
    assert min(SCAN_INPUTS) >= 0.4 and max(SCAN_INPUTS) <= 1.4
    assert np.all(steps > 0)
    assert np.ptp(steps) > 0.1
    assert abs(steps[0] - steps[-1]) > 0.1


def test_scan_known_answer(tmp_path, capsys):
    data, inputs, held = scan_record(ROUNDS, {5: 0.8e-3})
    write_raw(tmp_path / "scan.raw", data)
    found = run(post_scan, tmp_path, capsys, *SCAN_FIGURES)
    slope, intercept, residuals = fitted_line(inputs, held)
    expected = float(np.max(np.abs(residuals))) * 1e3
    print(f"line fit gives {expected:.5f} mV, slope {slope:.5f}, intercept {intercept:.5f} V")
    assert found["samples"] == len(ROUNDS)
    assert found["gain"] == pytest.approx(-slope, abs=1e-6)
    assert found["gain"] == pytest.approx(GAIN, abs=2e-3)
    assert found["pedestal_mv"] == pytest.approx((intercept - VDD) * 1e3, abs=1e-3)
    assert found["pedestal_mv"] == pytest.approx(PEDESTAL * 1e3, abs=0.5)
    assert found["intercept_error_mv"] == pytest.approx(found["pedestal_mv"], abs=1e-9)
    assert found["max_residual_mv"] == pytest.approx(expected, abs=0.01)
    assert 0.5 < found["max_residual_mv"] < 0.8


def test_scan_negative_pedestal(tmp_path, capsys):
    data, inputs, held = scan_record(ROUNDS, pedestal=-21e-3)
    write_raw(tmp_path / "scan.raw", data)
    found = run(post_scan, tmp_path, capsys, "pedestal_mv", "intercept_error_mv")
    assert found["pedestal_mv"] == pytest.approx(-21.0, abs=1e-3)
    assert found["intercept_error_mv"] == pytest.approx(21.0, abs=1e-3)


def test_scan_uses_the_supply(tmp_path, capsys):
    data, _, _ = scan_record(ROUNDS, vdd=1.62)
    write_raw(tmp_path / "scan.raw", data)
    post_scan(tmp_path, 1.62)
    found = figures(capsys)
    assert found["pedestal_mv"] == pytest.approx(PEDESTAL * 1e3, abs=1e-3)

    # The same record judged against 1.98 V lies 352 mV off
    with pytest.raises(MeasureError, match="intercept"):
        post_scan(tmp_path, 1.98)


def test_scan_stuck_output_fails(tmp_path, capsys):
    data, _, _ = scan_record(ROUNDS, gain=0.0)
    write_raw(tmp_path / "scan.raw", data)
    with pytest.raises(MeasureError, match="gain"):
        post_scan(tmp_path, VDD)
    found = figures(capsys)
    assert found["gain"] == pytest.approx(0.0, abs=1e-9)
    assert found["max_residual_mv"] < 1e-6


@pytest.mark.parametrize("reported", [[3, 2, 1, 0] * 2, [1, 0, 3, 2] * 2])
def test_scan_reordered_channels_fail(tmp_path, capsys, reported):
    data, _, _ = scan_record(ROUNDS, reported=reported)
    write_raw(tmp_path / "scan.raw", data)
    with pytest.raises(MeasureError):
        post_scan(tmp_path, VDD)
    found = figures(capsys)
    print(f"order {reported[:4]}: gain {found['gain']:.4f}, residual {found['max_residual_mv']:.2f} mV")
    assert found["max_residual_mv"] > 10.0


def test_scan_swapped_bits_fail(tmp_path, capsys):
    data, inputs, held = scan_record(ROUNDS, swap=True)
    write_raw(tmp_path / "scan.raw", data)
    with pytest.raises(MeasureError):
        post_scan(tmp_path, VDD)
    found = figures(capsys)
    print(f"swapped bits give {found['max_residual_mv']:.3f} mV")
    assert found["max_residual_mv"] > 10.0


@pytest.mark.parametrize("gain, passes", [(0.95, False), (0.96, True), (1.01, True), (1.02, False)])
def test_scan_gain_window(tmp_path, capsys, gain, passes):
    data, _, _ = scan_record(ROUNDS, gain=gain)
    write_raw(tmp_path / "scan.raw", data)
    if passes:
        found = run(post_scan, tmp_path, capsys, "gain")
        assert found["gain"] == pytest.approx(gain, abs=1e-6)
    else:
        with pytest.raises(MeasureError, match="gain"):
            post_scan(tmp_path, VDD)


@pytest.mark.parametrize("pedestal, passes", [(45e-3, True), (-45e-3, True), (55e-3, False), (-55e-3, False)])
def test_scan_intercept_window(tmp_path, capsys, pedestal, passes):
    data, _, _ = scan_record(ROUNDS, pedestal=pedestal)
    write_raw(tmp_path / "scan.raw", data)
    if passes:
        found = run(post_scan, tmp_path, capsys, "intercept_error_mv")
        assert found["intercept_error_mv"] == pytest.approx(45.0, abs=1e-3)
    else:
        with pytest.raises(MeasureError, match="intercept"):
            post_scan(tmp_path, VDD)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_scan_channel_offset_known_answer(tmp_path, capsys, sign):
    # Offsets orthogonal to the line, so the fit leaves them whole
    raw = sign * np.array([1.2e-3, 0.0, -0.4e-3, 0.0])
    design = np.column_stack([np.ones(4), SCAN_INPUTS])
    pattern = raw - design @ np.linalg.lstsq(design, raw, rcond=None)[0]
    offsets = {index: pattern[channel] for index, channel in enumerate(ROUNDS)}
    data, inputs, held = scan_record(ROUNDS, offsets)
    write_raw(tmp_path / "scan.raw", data)
    found = run(post_scan, tmp_path, capsys, "channel_offset_mv", "gain", "pedestal_mv")
    print(f"channel offsets {np.round(pattern * 1e3, 4)} mV")
    assert found["channel_offset_mv"] == pytest.approx(np.ptp(pattern) * 1e3, abs=1e-6)
    assert found["channel_offset_mv"] == pytest.approx(0.9934, abs=1e-3)
    assert found["gain"] == pytest.approx(GAIN, abs=1e-9)
    assert found["pedestal_mv"] == pytest.approx(PEDESTAL * 1e3, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.8e-3, -2.0e-3), (-2.0e-3, 0.8e-3)])
def test_scan_unequal_offsets_pick_larger(tmp_path, capsys, first, second):
    data, inputs, held = scan_record(ROUNDS, {1: first, 6: second})
    write_raw(tmp_path / "scan.raw", data)
    found = run(post_scan, tmp_path, capsys, "max_residual_mv")
    _, _, residuals = fitted_line(inputs, held)
    larger = 1 if abs(first) > abs(second) else 6
    assert int(np.argmax(np.abs(residuals))) == larger
    assert found["max_residual_mv"] == pytest.approx(abs(residuals[larger]) * 1e3, abs=0.01)


def test_scan_missing_channel_raises(tmp_path, capsys):
    data, _, _ = scan_record([0, 1, 2] * 3)
    write_raw(tmp_path / "scan.raw", data)
    with pytest.raises(MeasureError, match="reached channels"):
        post_scan(tmp_path, VDD)


def test_scan_missing_vector_raises(tmp_path):
    data, _, _ = scan_record(ROUNDS)
    del data["v(ch_id1)"]
    write_raw(tmp_path / "scan.raw", data)
    with pytest.raises(MeasureError, match="lacks ch_id1"):
        post_scan(tmp_path, VDD)


def settle_record(up_error=0.0, down_error=0.0, tau=2e-9, count=8):
    # Steps 1, 3 and 5 land on channel 1, steps 2 and 4 on channel 0
    short = [SETTLE_LOW, SETTLE_HIGH, SETTLE_LOW, SETTLE_HIGH + up_error, SETTLE_LOW + down_error, SETTLE_HIGH]
    held = (short + [SETTLE_LOW, SETTLE_HIGH, SETTLE_LOW])[:count]
    rises = (SETTLE_RISES + (SETTLE_RISES[-1] + PERIOD,))[: count + 1]
    widths = (SETTLE_WIDTHS + (TRACK,))[: count + 1]
    start = snap(SETTLE_RISES[7])
    data = bench(held, rises, widths, fine=[(start, start + 60e-9)])

    # Settle samp in the long up-step track
    time = data["time"]
    elapsed = np.maximum(time - start, 0.0)
    samp = SETTLE_HIGH - (SETTLE_HIGH - SETTLE_LOW) * np.exp(-elapsed / tau)
    data["v(samp)"] = np.where(time >= start, samp, SETTLE_LOW)
    return data


@pytest.mark.parametrize("up_error, down_error", [(0.6e-3, -0.25e-3), (0.25e-3, -0.6e-3)])
def test_settle_error_is_larger_step(tmp_path, capsys, up_error, down_error):
    write_raw(tmp_path / "settle.raw", settle_record(up_error, down_error))
    found = run(post_settle, tmp_path, capsys, "error_mv", "tau_ns")
    expected = max(abs(up_error), abs(down_error)) * 1e3
    assert found["error_mv"] == pytest.approx(expected, abs=1e-4)


def test_settle_time_constant(tmp_path, capsys):
    taus = {}
    for tau in (2e-9, 4e-9):
        folder = tmp_path / f"tau{tau * 1e9:.0f}"
        folder.mkdir()
        write_raw(folder / "settle.raw", settle_record(tau=tau))
        taus[tau] = run(post_settle, folder, capsys, "tau_ns")["tau_ns"]
    print(f"tau {taus[2e-9]:.4f} ns and {taus[4e-9]:.4f} ns")
    assert taus[2e-9] == pytest.approx(2.0, rel=0.02)
    assert taus[4e-9] / taus[2e-9] == pytest.approx(2.0, rel=0.02)


@pytest.mark.parametrize("count", [7, 9])
def test_settle_wrong_sample_count_raises(tmp_path, count):
    write_raw(tmp_path / "settle.raw", settle_record(count=count))
    with pytest.raises(MeasureError, match="held samples"):
        post_settle(tmp_path, VDD)


def sine_record(tones, count=WARMUP + RECORD, droop=0.0):
    index = np.arange(count) - WARMUP
    held = np.full(count, 0.9)
    for bin, amplitude, phase in tones:
        held += amplitude * np.sin(2 * math.pi * bin * index / RECORD + phase)

    # Park the warm-up samples far off, so a record that keeps them fails the spectrum checks
    held[:WARMUP] = 0.2
    return bench(held, droop=droop)


def test_sfdr_second_harmonic(tmp_path, capsys):
    fundamental, harmonic = 0.45, 1.5e-3
    droop = 1e4
    tones = [(SIGNAL_BIN, fundamental, 0.3), (2 * SIGNAL_BIN, harmonic, 1.1)]
    write_raw(tmp_path / "sfdr.raw", sine_record(tones, droop=droop))
    found = run(post_sfdr, tmp_path, capsys, "sfdr_db", "spur_bin", "signal_v", "droop_mv")
    assert found["sfdr_db"] == pytest.approx(20 * math.log10(fundamental / harmonic), abs=0.05)
    assert found["spur_bin"] == 2 * SIGNAL_BIN
    assert found["signal_v"] == pytest.approx(fundamental, rel=1e-4)

    # Check droop between the early and the final read
    assert found["droop_mv"] == pytest.approx(droop * (PERIOD - TRACK - DROOP_DELAY - 2e-9) * 1e3, rel=1e-3)


def test_xtalk_tone(tmp_path, capsys):
    write_raw(tmp_path / "xtalk.raw", sine_record([(SIGNAL_BIN, 0.5e-3, 0.7)]))
    found = run(post_xtalk, tmp_path, capsys, "xtalk_db")
    assert found["xtalk_db"] == pytest.approx(-60.0, abs=0.01)


@pytest.mark.parametrize("post, name", [(post_sfdr, "sfdr.raw"), (post_xtalk, "xtalk.raw")])
def test_short_record_raises(tmp_path, post, name):
    write_raw(tmp_path / name, sine_record([(SIGNAL_BIN, 0.1, 0.0)], count=WARMUP + RECORD - 6))
    with pytest.raises(MeasureError, match="need 136"):
        post(tmp_path, VDD)


STRESS_TIME = np.linspace(0, 100e-9, 1001)
STRESS_DEVICES = {
    "switch": ("xdut.xcore.xch0.xsw.xtsw.xma", "xdut.xcore.xch0.pw"),
    "clkgen": ("xdut.xcore.xclkgen.xtrk0_n", "0"),
    "sequencer": ("xdut.xseq.x80.x1", "0"),
    "load": ("xload.xn", "0"),
    "stimulus": ("xiclk1.x0", "0"),
}
NSHORT = "nshort_model l=    1.500000000000000e-01     w=    1.000000000000000e+00"


def stress_listing(names):
    lines = ["\tstress post check", "", "     1 : stress post check"]
    for index, name in enumerate(names):
        path, bulk = STRESS_DEVICES[name]
        lines.append(f"  {100 + index} : m.{path}.msky130_fd_pr__nfet_01v8 a {path}.g b {bulk} {path}:{NSHORT}")
    return "\n".join(lines) + "\n"


def stress_pulse(peak, at, base=0.9):
    return np.interp(STRESS_TIME, [0, at - 2e-9, at, at + 2e-9, 100e-9], [base, base, peak, base, base])


def stress_record(folder, gates, wells=(0.6, 0.1), names=tuple(STRESS_DEVICES), request=True):
    data = {"time": STRESS_TIME.copy(), "v(a)": np.zeros_like(STRESS_TIME), "v(b)": np.zeros_like(STRESS_TIME)}
    for index, name in enumerate(STRESS_DEVICES):
        data[f"v({STRESS_DEVICES[name][0]}.g)"] = stress_pulse(gates.get(name, 0.9), 10e-9 + 5e-9 * index)

    # Forward bias the p-well before and after the first track request at 50 ns
    early, late = wells
    data["v(xdut.xcore.xch0.pw)"] = np.maximum(stress_pulse(early, 20e-9, 0.0), stress_pulse(late, 70e-9, 0.0))
    if request:
        data["v(xdut.trk_req)"] = np.interp(STRESS_TIME, [0, 49.9e-9, 50.1e-9, 100e-9], [0, 0, VDD, VDD])
    write_raw(folder / "stress.raw", data)
    (folder / "listing.txt").write_text(stress_listing(names))


STRESS_FIGURES = (
    "excess_mv",
    "hand_made_excess_mv",
    "sequencer_excess_mv",
    "stimulus_excess_mv",
    "switch_excess_mv",
    "own_excess_mv",
    "well_forward_powerup_mv",
    "well_forward_operating_mv",
)


@pytest.mark.parametrize("switch, clkgen", [(1.83, 1.86), (1.86, 1.83)])
def test_stress_groups_known_answer(tmp_path, capsys, switch, clkgen):
    gates = {"switch": switch, "clkgen": clkgen, "sequencer": 1.82, "load": 1.81, "stimulus": 1.95}
    stress_record(tmp_path, gates)
    found = run(post_stress, tmp_path, capsys, *STRESS_FIGURES)
    assert found["excess_mv"] == pytest.approx(60.0, abs=0.1)
    assert found["hand_made_excess_mv"] == pytest.approx(60.0, abs=0.1)
    assert found["switch_excess_mv"] == pytest.approx((switch - VDD) * 1e3, abs=0.1)
    assert found["sequencer_excess_mv"] == pytest.approx(20.0, abs=0.1)
    assert found["stimulus_excess_mv"] == pytest.approx(150.0, abs=0.1)
    assert found["own_excess_mv"] == pytest.approx(60.0, abs=0.1)
    assert found["well_forward_powerup_mv"] == pytest.approx(600.0, abs=0.1)
    assert found["well_forward_operating_mv"] == pytest.approx(100.0, abs=0.1)


@pytest.mark.parametrize("sequencer, load", [(1.87, 1.84), (1.84, 1.87)])
def test_stress_counts_sequencer_and_load(tmp_path, capsys, sequencer, load):
    stress_record(tmp_path, {"sequencer": sequencer, "load": load, "stimulus": 1.99}, wells=(0.1, 0.6))
    found = run(post_stress, tmp_path, capsys, *STRESS_FIGURES)
    assert found["excess_mv"] == pytest.approx(70.0, abs=0.1)
    assert found["hand_made_excess_mv"] == pytest.approx(-900.0, abs=0.1)
    assert found["own_excess_mv"] == pytest.approx((load - VDD) * 1e3, abs=0.1)
    assert found["well_forward_powerup_mv"] == pytest.approx(100.0, abs=0.1)
    assert found["well_forward_operating_mv"] == pytest.approx(600.0, abs=0.1)


@pytest.mark.parametrize("clkgen, load", [(1.83, 1.87), (1.87, 1.83)])
def test_stress_own_devices_leave_out_sequencer(tmp_path, capsys, clkgen, load):
    stress_record(tmp_path, {"clkgen": clkgen, "load": load, "sequencer": 1.91, "stimulus": 1.95})
    found = run(post_stress, tmp_path, capsys, *STRESS_FIGURES)
    assert found["own_excess_mv"] == pytest.approx(70.0, abs=0.1)
    assert found["excess_mv"] == pytest.approx(110.0, abs=0.1)
    assert found["hand_made_excess_mv"] == pytest.approx((clkgen - VDD) * 1e3, abs=0.1)


def test_stress_own_excess_follows_the_supply(tmp_path, capsys):
    stress_record(tmp_path, {"load": 2.03})
    post_stress(tmp_path, 1.98)
    found = figures(capsys)
    assert found["own_excess_mv"] == pytest.approx(50.0, abs=0.1)


def test_stress_needs_sequencer_switch_and_request(tmp_path):
    stress_record(tmp_path, {}, names=("switch", "clkgen", "load"))
    with pytest.raises(MeasureError, match="no sequencer"):
        post_stress(tmp_path, VDD)
    stress_record(tmp_path, {}, names=("switch", "clkgen", "sequencer"))
    with pytest.raises(MeasureError, match="no comparator load"):
        post_stress(tmp_path, VDD)
    stress_record(tmp_path, {}, names=("clkgen", "sequencer", "load"))
    with pytest.raises(MeasureError, match="amux_sw"):
        post_stress(tmp_path, VDD)
    stress_record(tmp_path, {}, request=False)
    with pytest.raises(MeasureError, match="track request"):
        post_stress(tmp_path, VDD)
    (tmp_path / "listing.txt").unlink()
    with pytest.raises(OSError):
        post_stress(tmp_path, VDD)


CHANNEL_HELD = (VDD - GAIN * 0.4, VDD - GAIN * 1.4) * 2
CHANNEL_QUIET = (
    "trk0",
    "xclkgen.trk_gate0",
    "xch0.in",
    "xch0.xsw.g",
    "xch0.xsw.xboot_b",
    "xch0.xsw.xboot_p",
    "xch0.xsw.xtsw_mid",
    "xch0.xsw.pw",
    "pre_b",
    "xhold.x",
    "req_s",
    "req_b",
)
CHANNEL_FIGURES = (
    "switch_excess_mv",
    "hand_made_excess_mv",
    "comparator_excess_mv",
    "stimulus_excess_mv",
    "own_excess_mv",
    "well_forward_powerup_mv",
    "well_forward_operating_mv",
)


def channel_record(folder, switch=0.9, clkgen=0.9, load=0.9, stimulus=0.9, held=CHANNEL_HELD, drop=(), cards=None):
    # Five tracks from 10 ns, 100 ns apart, on the hold steps of the bench
    data = bench(held)
    time = data["time"]
    for node in CHANNEL_QUIET:
        data[f"v({node})"] = np.full_like(time, 0.9)
    data["v(vdd)"] = np.full_like(time, VDD)

    # Peak each group once, the load in mid-track, clear of the hold reads
    def peak(level, at):
        return np.interp(time, [at - 2e-9, at, at + 2e-9], [0.0, level, 0.0], left=0.0, right=0.0)

    data["v(trk0)"] = np.maximum(data["v(trk0)"], peak(switch, 60e-9))
    data["v(xclkgen.trk_gate0)"] = np.maximum(data["v(xclkgen.trk_gate0)"], peak(clkgen, 160e-9))
    data["v(hold)"] = np.maximum(data["v(hold)"], peak(load, 230e-9))
    data["v(req_s)"] = np.maximum(data["v(req_s)"], peak(stimulus, 330e-9))

    # Forward bias the p-well 0.5 V before the first track request and 0.1 V after it
    data["v(xch0.xsw.pw)"] = np.maximum(data["v(xch0.xsw.pw)"], np.maximum(peak(1.4, 5e-9), peak(1.0, 350e-9)))
    for name in drop:
        del data[name]
    write_raw(folder / "channel_stress.raw", data)

    listing = (CASES / "channel_stress_listing.txt").read_text().splitlines()
    if cards is not None:
        listing = [line for line in listing if cards(line)]
    (folder / "listing.txt").write_text("\n".join(listing) + "\n")


@pytest.mark.parametrize(
    "switch, clkgen, load, worst",
    [(1.83, 1.86, 1.845, "clkgen"), (1.83, 1.84, 1.87, "load"), (1.88, 1.84, 1.86, "switch")],
)
def test_channel_stress_known_answer(tmp_path, capsys, switch, clkgen, load, worst):
    channel_record(tmp_path, switch, clkgen, load, stimulus=1.95)
    found = run(post_channel_stress, tmp_path, capsys, *CHANNEL_FIGURES)
    assert found["devices"] == 8
    assert found["switch_excess_mv"] == pytest.approx((switch - VDD) * 1e3, abs=0.1)
    assert found["hand_made_excess_mv"] == pytest.approx((max(switch, clkgen) - VDD) * 1e3, abs=0.1)
    assert found["comparator_excess_mv"] == pytest.approx((load - VDD) * 1e3, abs=0.1)
    assert found["stimulus_excess_mv"] == pytest.approx(150.0, abs=0.1)
    expected = {"clkgen": clkgen, "load": load, "switch": switch}[worst]
    assert found["own_excess_mv"] == pytest.approx((expected - VDD) * 1e3, abs=0.1)
    assert found["well_forward_powerup_mv"] == pytest.approx(500.0, abs=0.1)
    assert found["well_forward_operating_mv"] == pytest.approx(100.0, abs=0.1)


def test_channel_stress_gate_below_ground(tmp_path, capsys):
    # trk0 pulled 2.05 V under MP1's drain and source reads as 250 mV, not as a negative excess
    channel_record(tmp_path)
    data = read_raw(tmp_path / "channel_stress.raw")
    for node in ("xch0.xsw.xboot_b", "xch0.xsw.xboot_p"):
        data[f"v({node})"] = np.full_like(data["time"], 2.0)
    data["v(trk0)"] = np.interp(data["time"], [58e-9, 60e-9, 62e-9], [0.9, -0.05, 0.9])
    write_raw(tmp_path / "channel_stress.raw", data)
    found = run(post_channel_stress, tmp_path, capsys, "switch_excess_mv")
    assert found["switch_excess_mv"] == pytest.approx(250.0, abs=0.1)


def test_channel_stress_needs_switch_and_load(tmp_path):
    channel_record(tmp_path, cards=lambda line: "m.xch0.xsw." not in line)
    with pytest.raises(MeasureError, match="amux_sw"):
        post_channel_stress(tmp_path, VDD)
    channel_record(tmp_path, cards=lambda line: "m.xload." not in line)
    with pytest.raises(MeasureError, match="no comparator load"):
        post_channel_stress(tmp_path, VDD)


@pytest.mark.parametrize("name, message", [("v(trk0)", r"no vector for nodes: trk0"), ("v(hold)", "lacks hold"), ("v(trk_req)", "lacks trk_req")])
def test_channel_stress_missing_vector_raises(tmp_path, name, message):
    channel_record(tmp_path, drop=(name,))
    with pytest.raises(MeasureError, match=message):
        post_channel_stress(tmp_path, VDD)


def test_channel_stress_garbled_inputs_raise(tmp_path):
    channel_record(tmp_path, cards=lambda line: not line.startswith("  2493 : m.xload.xn"))
    with (tmp_path / "listing.txt").open("a") as listing:
        listing.write("  2494 : m.xload.xn.msky130_fd_pr__nfet_01v8 vdd hold\n")
    with pytest.raises(ListingError, match="unparsed MOS"):
        post_channel_stress(tmp_path, VDD)
    channel_record(tmp_path)
    (tmp_path / "listing.txt").unlink()
    with pytest.raises(OSError):
        post_channel_stress(tmp_path, VDD)
    channel_record(tmp_path)
    (tmp_path / "channel_stress.raw").write_text("Title: cut short\n")
    with pytest.raises(MeasureError):
        post_channel_stress(tmp_path, VDD)


@pytest.mark.parametrize(
    "held, message",
    [
        ((VDD - GAIN * 0.4, VDD - GAIN * 1.4, VDD - GAIN * 0.9, VDD - GAIN * 1.4), "steps less than"),
        (CHANNEL_HELD[:3], "3 held samples"),
    ],
)
def test_channel_stress_needs_full_scale_tracks(tmp_path, held, message):
    channel_record(tmp_path, held=held)
    with pytest.raises(MeasureError, match=message):
        post_channel_stress(tmp_path, VDD)


FIRST_OVER = (0.020, 0.030, 0.045, 0.010, 0.025, 0.005)
FIRST_FIGURES = (
    "first_hold_over_mv",
    "reset_hold_over_mv",
    "hold_over_mv",
    "own_excess_mv",
    "switch_excess_mv",
    "own_excess_operating_mv",
    "switch_excess_operating_mv",
    "well_forward_operating_mv",
)


def first_record(folder, over=FIRST_OVER, levels=FIRST_LEVELS, trk_over=0.0, powerup=0.9, drop=()):
    # One track per level from 10 ns, 100 ns apart: pre_b falls 1 ns and trk0 rises
    # 3.5 ns after trk_req, and samp reaches the level before pre_b rises
    rises = DELAY + PERIOD * np.arange(len(levels))
    time = np.round(np.arange(0.0, rises[-1] + PERIOD, FINE) / UNIT) * UNIT
    shapes = {name: [(0.0, value)] for name, value in (("trk_req", 0.0), ("trk0", 0.0), ("pre_b", VDD), ("samp", 0.0), ("hold", VDD))}
    for rise, level, peak in zip(rises, levels, over):
        fall = rise + TRACK
        shapes["trk_req"] += [(rise, 0.0), (rise + EDGE, VDD), (fall, VDD), (fall + EDGE, 0.0)]
        shapes["pre_b"] += [(rise + 1e-9, VDD), (rise + 1e-9 + EDGE, 0.0), (fall, 0.0), (fall + EDGE, VDD)]
        shapes["trk0"] += [(rise + 3.5e-9, 0.0), (rise + 3.5e-9 + EDGE, VDD + trk_over), (fall + 1e-9, VDD + trk_over), (fall + 1e-9 + EDGE, 0.0)]
        shapes["samp"] += [(rise + 3.5e-9, shapes["samp"][-1][1]), (rise + 20e-9, level), (fall + 2e-9, level), (fall + 2e-9 + EDGE, 0.0)]
        # Pinned to vdd through the track with one peak over it, then the held sample
        shapes["hold"] += [(rise + 1e-9, shapes["hold"][-1][1]), (rise + 1e-9 + EDGE, VDD), (rise + 8e-9, VDD), (rise + 10e-9, VDD + peak), (rise + 12e-9, VDD)]
        shapes["hold"] += [(fall, VDD), (fall + 5e-9, VDD - GAIN * level)]
    data = {"time": time}
    for name, shape in shapes.items():
        corners = np.array(shape)
        data[f"v({name})"] = np.interp(time, corners[:, 0], corners[:, 1])
    for node in CHANNEL_QUIET:
        if f"v({node})" not in data:
            data[f"v({node})"] = np.full_like(time, 0.9)
    data["v(vdd)"] = np.full_like(time, VDD)

    # Peak the clock generator once before the first track request
    data["v(xclkgen.trk_gate0)"] = np.maximum(data["v(xclkgen.trk_gate0)"], np.interp(time, [3e-9, 5e-9, 7e-9], [0.0, powerup, 0.0]))
    for name in drop:
        del data[name]
    write_raw(folder / "first_track.raw", data)
    (folder / "listing.txt").write_text((CASES / "channel_stress_listing.txt").read_text())


def test_first_track_known_answer(tmp_path, capsys):
    first_record(tmp_path, trk_over=0.04, powerup=1.95)
    found = run(post_first_track, tmp_path, capsys, *FIRST_FIGURES)
    assert found["devices"] == 8
    assert found["first_hold_over_mv"] == pytest.approx(20.0, abs=0.1)
    assert found["reset_hold_over_mv"] == pytest.approx(25.0, abs=0.1)
    assert found["hold_over_mv"] == pytest.approx(45.0, abs=0.1)
    assert found["comparator_excess_mv"] == pytest.approx(45.0, abs=0.1)
    assert found["own_excess_mv"] == pytest.approx(150.0, abs=0.1)
    assert found["own_excess_operating_mv"] == pytest.approx(45.0, abs=0.1)
    assert found["switch_excess_mv"] == pytest.approx(40.0, abs=0.1)
    assert found["switch_excess_operating_mv"] == pytest.approx(40.0, abs=0.1)


def test_first_track_hold_pulled_down_reads_vdd(tmp_path, capsys):
    # A track that pulls hold only down reads its largest value, vdd itself
    first_record(tmp_path, over=(0.0, 0.030, 0.045, 0.010, -0.02, 0.005))
    found = run(post_first_track, tmp_path, capsys, *FIRST_FIGURES)
    assert found["first_hold_over_mv"] == pytest.approx(0.0, abs=0.1)
    assert found["reset_hold_over_mv"] == pytest.approx(0.0, abs=0.1)


@pytest.mark.parametrize("name, message", [("v(pre_b)", "lacks pre_b"), ("v(samp)", "lacks samp"), ("v(trk0)", "lacks trk0")])
def test_first_track_missing_vector_raises(tmp_path, name, message):
    first_record(tmp_path, drop=(name,))
    with pytest.raises(MeasureError, match=re.escape(message)):
        post_first_track(tmp_path, VDD)


def test_first_track_needs_every_track(tmp_path):
    first_record(tmp_path, levels=FIRST_LEVELS[:5])
    with pytest.raises(MeasureError, match="trk0 rises 5 times"):
        post_first_track(tmp_path, VDD)
    first_record(tmp_path, levels=(1.4, 0.4, 1.4, 0.4, 0.4, 0.4))
    with pytest.raises(MeasureError, match="track 5: samp"):
        post_first_track(tmp_path, VDD)


def test_first_track_garbled_inputs_raise(tmp_path):
    first_record(tmp_path)
    with (tmp_path / "listing.txt").open("a") as listing:
        listing.write("  2494 : m.xload.xn.msky130_fd_pr__nfet_01v8 vdd hold\n")
    with pytest.raises(ListingError, match="unparsed MOS"):
        post_first_track(tmp_path, VDD)
    first_record(tmp_path)
    (tmp_path / "first_track.raw").write_text("Title: cut short\n")
    with pytest.raises(MeasureError):
        post_first_track(tmp_path, VDD)
    (tmp_path / "listing.txt").unlink()
    with pytest.raises(OSError):
        post_first_track(tmp_path, VDD)


def boost_record(slow_index=None, slow_tau=3e-9, over=0.035):
    # One track per level, g rising from ground to 1.7 V over its input
    time = np.arange(0, len(BOOST_LEVELS) * PERIOD + 20e-9, 20e-12)
    trk = np.zeros(time.size)
    pre_b = np.full(time.size, VDD)
    gate = np.zeros(time.size)
    source = np.full(time.size, BOOST_LEVELS[0])
    hold = np.full(time.size, VDD)
    for index, level in enumerate(BOOST_LEVELS):
        rise = 61.5e-9 + index * PERIOD
        small = index > 0 and abs(level - BOOST_LEVELS[index - 1]) <= 0.301
        tau = slow_tau if index == slow_index else (1e-9 if small else 2e-9)
        high = (time >= rise) & (time < rise + 39.5e-9)
        trk[high] = VDD
        pre_b[(time >= rise - 1e-9) & (time < rise + 38.5e-9)] = 0.0
        gate = np.where(high, (level + 1.7) * (1 - np.exp(-np.maximum(time - rise, 0.0) / tau)), gate)
        source = np.where(time >= rise - 30e-9, level, source)
        hold = np.where(high & (time < rise + 2e-9), VDD + over, hold)
    return {"time": time, "g": gate, "trk": trk, "pre_b": pre_b, "in": source, "hold": hold}


def boost_expected(tau, level):
    return tau * math.log((level + 1.7) / 0.02) * 1e9


def test_boost_known_answer(tmp_path, capsys):
    write_raw(tmp_path / "boost.raw", boost_record())
    found = run(post_boost, tmp_path, capsys, "small_ns", "full_ns", "hold_over_mv")
    # The largest final value takes longest at one time constant
    assert found["small_ns"] == pytest.approx(boost_expected(1e-9, 1.4), rel=5e-3)
    assert found["full_ns"] == pytest.approx(boost_expected(2e-9, 1.4), rel=5e-3)
    assert found["hold_over_mv"] == pytest.approx(35.0, abs=1e-6)


# Tracks 1 (0.7 to 0.4 V) and 11 (0.9 to 1.2 V) are both small steps
@pytest.mark.parametrize("slow_index, level", [(1, 0.4), (11, 1.2)])
def test_boost_slow_small_step_is_worst(tmp_path, capsys, slow_index, level):
    write_raw(tmp_path / "boost.raw", boost_record(slow_index=slow_index, slow_tau=2.5e-9))
    found = run(post_boost, tmp_path, capsys, "small_ns")
    assert found["small_ns"] == pytest.approx(boost_expected(2.5e-9, level), rel=5e-3)


def test_boost_missing_vector_raises(tmp_path):
    record = boost_record()
    del record["pre_b"]
    write_raw(tmp_path / "boost.raw", record)
    with pytest.raises(MeasureError, match="pre_b"):
        post_boost(tmp_path, VDD)


def test_boost_wrong_sequence_raises(tmp_path):
    record = boost_record()
    record["in"] = record["in"] + 0.1
    write_raw(tmp_path / "boost.raw", record)
    with pytest.raises(MeasureError, match="the sequence gives"):
        post_boost(tmp_path, VDD)
