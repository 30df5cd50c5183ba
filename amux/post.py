# Bench figures from raw files

import os
import sys
from pathlib import Path

import numpy as np

from amux.boost import track_completions
from amux.held import falling_edges, held_samples, rising_edges, sample_at
from amux.linefit import line_residual
from amux.power import parse_elements, rise_charge, supply_shares
from amux.rawfile import read_raw, read_vectors
from amux.record import MeasureError
from amux.settling import tail_time_constant
from amux.spectrum import sfdr_db, tone_db
from amux.stress import (
    COMPARATOR,
    HAND_MADE,
    KIT_LOGIC,
    STIMULUS,
    block_of,
    channel_group_of,
    group_of,
    in_switch,
    operation_start,
    parse_listing,
    request_vector,
    scan,
    scan_groups,
    well_forward_bias,
    worst_of,
)

# Uneven steps, so a reordered scan cannot fit a straight line
SCAN_INPUTS = (0.42, 0.61, 1.07, 1.38)
NOMINAL_GAIN = 0.985
GAIN_TOLERANCE = 0.03
INTERCEPT_LIMIT = 0.05
RECORD = 128
WARMUP = 8
SIGNAL_BIN = 13
AGGRESSOR_AMPLITUDE = 0.5
DROOP_DELAY = 30e-9
SETTLE_LOW = 0.4
SETTLE_HIGH = 1.4
SETTLE_STEPS = 6
SETTLE_GUARD = 5e-9
CHANNEL_TRACKS = 5
# Levels of the boost bench's source, one per track
BOOST_LEVELS = (0.7, 0.4, 1.4, 1.1, 1.4, 0.4, 0.9, 1.4, 0.9, 0.6, 0.9, 1.2, 0.9)
BOOST_BAND = 0.02
CHANNEL_STEP = 0.9
# Levels of the first_track bench's source, one per track, and the first track after its reset
FIRST_LEVELS = (1.4, 0.4, 1.4, 0.4, 1.4, 0.4)
FIRST_RESET_TRACK = 4
FIRST_LEVEL_BAND = 0.05
POWER_FIRST = 1
POWER_PERIODS = 8
SHARE_TOLERANCE = 0.02
CLOCK_PIN = "i(vclkpin)"
CLOCK_NODE = "v(clk)"
POWER_BLOCKS = (
    ("sequencer", "sequencer_uw"),
    ("clock generator", "clock_uw"),
    ("channels", "channels_uw"),
    ("hold", "hold_uw"),
)


def figure(name, value):
    print(f"{name} = {value:.6g}")


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def supply():
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        raise MeasureError("SIGNOFF_VDD is not set")
    return float(text)


def vectors(folder, name, needed):
    return read_vectors(folder / name, needed)


def record_samples(data, vdd, count):
    samples = held_samples(data["time"], data["hold"], data["trk_req"], vdd)
    if samples.values.size < WARMUP + count:
        raise MeasureError(f"{samples.values.size} held samples, need {WARMUP + count}")
    return samples.values[WARMUP:WARMUP + count], samples.instants[WARMUP:WARMUP + count]


# Scan: straight-line fit over the four channels
def post_scan(folder, vdd):
    data = vectors(folder, "scan.raw", ("time", "hold", "trk_req", "ch_id0", "ch_id1"))
    samples = held_samples(data["time"], data["hold"], data["trk_req"], vdd)
    bit0 = sample_at(data["time"], data["ch_id0"], samples.instants) > vdd / 2
    bit1 = sample_at(data["time"], data["ch_id1"], samples.instants) > vdd / 2
    channels = bit0.astype(int) + 2 * bit1.astype(int)
    inputs = np.array([SCAN_INPUTS[channel] for channel in channels])

    # Report each held sample
    for index, (channel, value) in enumerate(zip(channels, samples.values)):
        print(f"sample {index}: channel {channel}, input {inputs[index]:.3f} V, hold {value:.5f} V")
    if len(set(channels.tolist())) < len(SCAN_INPUTS):
        raise MeasureError(f"the scan reached channels {sorted(set(channels.tolist()))} only")

    fit = line_residual(inputs, samples.values)
    gain = -fit.slope
    pedestal = fit.intercept - vdd

    # Channel offset: spread of the channels' mean residuals from the common line
    means = [float(np.mean(fit.residuals[channels == channel])) for channel in range(len(SCAN_INPUTS))]
    for channel, mean in enumerate(means):
        print(f"channel {channel}: mean residual {mean * 1e3:+.4f} mV")

    figure("gain", gain)
    figure("pedestal_mv", pedestal * 1e3)
    figure("intercept_error_mv", abs(pedestal) * 1e3)
    figure("channel_offset_mv", (max(means) - min(means)) * 1e3)
    figure("samples", samples.values.size)
    figure("max_residual_mv", fit.max_abs_residual * 1e3)

    # Void the run when the line is not the multiplexer's
    # A stuck or reordered output can still lie on a straight line.
    if abs(gain / NOMINAL_GAIN - 1) > GAIN_TOLERANCE:
        raise MeasureError(f"gain {gain:.4f} is not within {GAIN_TOLERANCE:.0%} of {NOMINAL_GAIN}")
    if abs(pedestal) > INTERCEPT_LIMIT:
        raise MeasureError(
            f"intercept {fit.intercept:.4f} V is {pedestal * 1e3:+.1f} mV from vdd {vdd:.3f} V, "
            f"more than {INTERCEPT_LIMIT * 1e3:.0f} mV"
        )


# SFDR of the held sine
def post_sfdr(folder, vdd):
    data = vectors(folder, "sfdr.raw", ("time", "hold", "trk_req"))
    values, instants = record_samples(data, vdd, RECORD)
    result = sfdr_db(values, signal_bin=SIGNAL_BIN)
    figure("sfdr_db", result.sfdr_db)
    figure("spur_bin", result.spur_bin)
    figure("signal_v", result.signal_amplitude)

    # Droop over each hold phase
    falls = falling_edges(data["time"], data["trk_req"], vdd / 2)
    before = np.searchsorted(falls, instants) - 1
    if np.any(before < 0):
        raise MeasureError("a held sample has no track phase before it")
    starts = falls[before] + DROOP_DELAY
    early = sample_at(data["time"], data["hold"], starts)
    figure("droop_mv", float(np.max(np.abs(early - values))) * 1e3)


# Crosstalk tone from the off channels
def post_xtalk(folder, vdd):
    data = vectors(folder, "xtalk.raw", ("time", "hold", "trk_req"))
    values, _ = record_samples(data, vdd, RECORD)
    figure("xtalk_db", tone_db(values, SIGNAL_BIN, AGGRESSOR_AMPLITUDE))


# Settling after channel-to-channel steps
def post_settle(folder, vdd):
    data = vectors(folder, "settle.raw", ("time", "hold", "trk_req", "samp"))
    samples = held_samples(data["time"], data["hold"], data["trk_req"], vdd)
    if samples.values.size != SETTLE_STEPS + 2:
        raise MeasureError(f"{samples.values.size} held samples, the sequence gives {SETTLE_STEPS + 2}")
    short = samples.values[:SETTLE_STEPS]
    settled_low, settled_high = samples.values[SETTLE_STEPS:]

    # Step k lands on channel 1 (high) for odd k and channel 0 (low) for even k
    errors = []
    for step in range(1, SETTLE_STEPS):
        reference = settled_high if step % 2 else settled_low
        errors.append(abs(short[step] - reference))
        print(f"step {step}: {'up' if step % 2 else 'down'}, error {errors[-1] * 1e3:.4f} mV")
    figure("error_mv", max(errors) * 1e3)

    # Fit the tail of the long up-step track
    rises = rising_edges(data["time"], data["trk_req"], vdd / 2)
    falls = falling_edges(data["time"], data["trk_req"], vdd / 2)
    # Stop short of the track end, where pre_b kicks samp
    start = rises[SETTLE_STEPS + 1]
    stop = falls[falls > start][0] - SETTLE_GUARD
    window = (data["time"] >= start) & (data["time"] <= stop)
    final = float(data["samp"][window][-1])
    tau = tail_time_constant(data["time"][window], data["samp"][window], final, 0.02, 0.002)
    figure("tau_ns", tau * 1e9)


# Boost completion after small and full steps
def post_boost(folder, vdd):
    data = vectors(folder, "boost.raw", ("time", "g", "trk", "pre_b", "in", "hold"))
    tracks = track_completions(data["time"], data["g"], data["trk"], data["pre_b"], data["in"], BOOST_LEVELS, vdd, BOOST_BAND)
    for track in tracks:
        kind = "small" if track.small else "full"
        print(
            f"{track.previous:.1f} to {track.level:.1f} V ({kind} step): g within {BOOST_BAND * 1e3:.0f} mV "
            f"of {track.final:.4f} V {track.completion * 1e9:.2f} ns after trk"
        )
    small = [track.completion for track in tracks if track.small]
    full = [track.completion for track in tracks if not track.small]
    if not small or not full:
        raise MeasureError("the sequence needs small and full steps")
    figure("small_ns", max(small) * 1e9)
    figure("full_ns", max(full) * 1e9)
    figure("hold_over_mv", (float(np.max(data["hold"])) - vdd) * 1e3)


# Gate oxide stress and p-well bias
def stress_groups(devices, data, vdd, group, needed):
    groups = scan_groups(devices, data, vdd, group)
    for name in needed:
        if name not in groups:
            raise MeasureError(f"the listing holds no {name} devices")

    # Report the worst device of each group and block
    hand_made = [device for device in devices if group(device) == HAND_MADE]
    blocks = scan_groups(hand_made, data, vdd, lambda device: block_of(device, group))
    for name, result in sorted(groups.items()) + sorted(blocks.items()):
        print(
            f"{name}: {result.excess_mv:+.1f} mV on {result.device}, {result.pair}, "
            f"{result.worst_v:.4f} V at {result.time * 1e9:.3f} ns"
        )
    return groups


def own_stress(groups):
    # Take the IP's own devices with its load, without the sequencer's kit cells
    own = worst_of(groups, (HAND_MADE, COMPARATOR))
    print(f"worst own device {own.device}, {own.pair}, {own.worst_v:.4f} V at {own.time * 1e9:.3f} ns")
    figure("own_excess_mv", own.excess_mv)


def switch_stress(devices, data, vdd, group):
    switches = [device for device in devices if in_switch(device, group)]
    if not switches:
        raise MeasureError("the listing holds no amux_sw devices")
    switch = scan(switches, data, vdd)
    print(f"worst switch device {switch.device}, {switch.pair}, {switch.worst_v:.4f} V at {switch.time * 1e9:.3f} ns")
    figure("switch_excess_mv", switch.excess_mv)


def well_stress(devices, data, vdd):
    # Split the p-well bias at the first track request
    start = operation_start(data, vdd)
    print(f"operation starts at the first trk_req rise, {start * 1e9:.3f} ns")
    for label, window in (("powerup", (None, start)), ("operating", (start, None))):
        well = well_forward_bias(devices, data, *window)
        if well.none:
            raise MeasureError("no device sits in an isolated p-well")
        print(f"p-well forward bias, {label}: {well.worst_v:.4f} V on {well.device} {well.terminal} at {well.time * 1e9:.3f} ns")
        figure(f"well_forward_{label}_mv", well.worst_v * 1e3)


def post_stress(folder, vdd):
    devices = parse_listing((folder / "listing.txt").read_text())
    data = read_raw(folder / "stress.raw")
    figure("devices", len(devices))
    groups = stress_groups(devices, data, vdd, group_of, (HAND_MADE, KIT_LOGIC, COMPARATOR))

    # Count the IP and its load; the bench's own stimulus cells are information
    counted = worst_of(groups, (HAND_MADE, KIT_LOGIC, COMPARATOR))
    print(f"worst device {counted.device}, {counted.pair}, {counted.worst_v:.4f} V at {counted.time * 1e9:.3f} ns")
    figure("excess_mv", counted.excess_mv)
    figure("hand_made_excess_mv", groups[HAND_MADE].excess_mv)
    figure("sequencer_excess_mv", groups[KIT_LOGIC].excess_mv)
    if STIMULUS in groups:
        figure("stimulus_excess_mv", groups[STIMULUS].excess_mv)
    own_stress(groups)

    # Every channel's switch on its own, then the p-wells
    switch_stress(devices, data, vdd, group_of)
    well_stress(devices, data, vdd)


# Gate oxide stress of one channel with the hold stage and clock generator
def post_channel_stress(folder, vdd):
    devices = parse_listing((folder / "listing.txt").read_text())
    data = vectors(folder, "channel_stress.raw", ("time", "hold", "trk_req"))
    figure("devices", len(devices))

    # Void the run unless every track steps full scale
    samples = held_samples(data["time"], data["hold"], data["trk_req"], vdd)
    if samples.values.size != CHANNEL_TRACKS - 1:
        raise MeasureError(f"{samples.values.size} held samples, the sequence gives {CHANNEL_TRACKS - 1}")
    steps = np.diff(samples.values)
    for index, step in enumerate(steps, start=1):
        print(f"track {index + 1}: hold steps {step * 1e3:+.1f} mV")
    if np.any(np.abs(steps) < CHANNEL_STEP):
        raise MeasureError(f"a held sample steps less than {CHANNEL_STEP:.2f} V from the one before")

    # Groups as information, the switch as the figure
    groups = stress_groups(devices, data, vdd, channel_group_of, (HAND_MADE, COMPARATOR))
    figure("hand_made_excess_mv", groups[HAND_MADE].excess_mv)
    figure("comparator_excess_mv", groups[COMPARATOR].excess_mv)
    if STIMULUS in groups:
        figure("stimulus_excess_mv", groups[STIMULUS].excess_mv)
    own_stress(groups)
    switch_stress(devices, data, vdd, channel_group_of)
    well_stress(devices, data, vdd)


# Hold over the supply in the first track after power-up and after a reset
def post_first_track(folder, vdd):
    devices = parse_listing((folder / "listing.txt").read_text())
    data = vectors(folder, "first_track.raw", ("time", "hold", "samp", "vdd", "trk_req", "trk0", "pre_b"))
    figure("devices", len(devices))

    # Each track from trk rising to pre_b rising
    time = data["time"]
    start = operation_start(data, vdd)
    rises = rising_edges(time, data["trk0"], vdd / 2)
    rises = rises[rises > start]
    if rises.size != len(FIRST_LEVELS):
        raise MeasureError(f"trk0 rises {rises.size} times in operation, the sequence gives {len(FIRST_LEVELS)}")
    releases = rising_edges(time, data["pre_b"], vdd / 2)
    over = []
    for index, (rise, level) in enumerate(zip(rises, FIRST_LEVELS), start=1):
        later = releases[releases > rise]
        if later.size == 0:
            raise MeasureError(f"track {index}: pre_b does not rise after trk0")
        window = np.flatnonzero((time >= rise) & (time <= later[0]))
        if window.size == 0:
            raise MeasureError(f"track {index}: no time point between trk0 and pre_b rising")
        excess = data["hold"][window] - data["vdd"][window]
        peak = int(np.argmax(excess))
        sampled = float(sample_at(time, data["samp"], later[0])[0])
        print(
            f"track {index} at {rise * 1e9:.1f} ns, {level:.1f} V: hold {excess[peak] * 1e3:+.2f} mV over vdd "
            f"at {time[window[peak]] * 1e9:.3f} ns, samp {sampled:.4f} V as pre_b rises"
        )

        # Void the run unless the track reached its level
        if abs(sampled - level) > FIRST_LEVEL_BAND:
            raise MeasureError(f"track {index}: samp is {sampled:.4f} V as pre_b rises, not within {FIRST_LEVEL_BAND:.2f} V of {level:.1f} V")
        over.append(float(excess[peak]))
    figure("first_hold_over_mv", over[0] * 1e3)
    figure("reset_hold_over_mv", over[FIRST_RESET_TRACK] * 1e3)
    figure("hold_over_mv", max(over) * 1e3)

    # Groups, the IP's own devices and the switch, then the p-well
    groups = stress_groups(devices, data, vdd, channel_group_of, (HAND_MADE, COMPARATOR))
    figure("hand_made_excess_mv", groups[HAND_MADE].excess_mv)
    figure("comparator_excess_mv", groups[COMPARATOR].excess_mv)
    if STIMULUS in groups:
        figure("stimulus_excess_mv", groups[STIMULUS].excess_mv)
    own_stress(groups)
    switch_stress(devices, data, vdd, channel_group_of)
    well_stress(devices, data, vdd)

    # The same from the first track request on
    # A 20 ns supply ramp outruns the capacitors of the clock generator's delay stages and drives
    # their tail nodes far past the rails, which would hide the tracks in the figures above.
    operating = {name: vector[time >= start] for name, vector in data.items()}
    own = worst_of(scan_groups(devices, operating, vdd, channel_group_of), (HAND_MADE, COMPARATOR))
    print(f"worst own device in operation {own.device}, {own.pair}, {own.worst_v:.4f} V at {own.time * 1e9:.3f} ns")
    figure("own_excess_operating_mv", own.excess_mv)
    switch = scan([device for device in devices if in_switch(device, channel_group_of)], operating, vdd)
    print(f"worst switch device in operation {switch.device}, {switch.pair}, {switch.worst_v:.4f} V at {switch.time * 1e9:.3f} ns")
    figure("switch_excess_operating_mv", switch.excess_mv)


# Supply power of amux_top and its blocks' shares
def post_power(folder, vdd):
    elements = parse_elements((folder / "listing.txt").read_text())
    data = read_raw(folder / "power.raw")

    # Average over whole sample periods, two rounds of the scan
    rises = rising_edges(data["time"], request_vector(data), vdd / 2)
    last = POWER_FIRST + POWER_PERIODS
    if rises.size <= last:
        raise MeasureError(f"{rises.size} track requests, need {last + 1}")
    result = supply_shares(elements, data, rises[POWER_FIRST], rises[last])
    print(f"averaged from {result.start * 1e9:.3f} to {result.stop * 1e9:.3f} ns")

    unknown = set(result.shares) - {block for block, _ in POWER_BLOCKS}
    if unknown:
        raise MeasureError(f"unexpected blocks on the supply: {', '.join(sorted(unknown))}")

    # The sequencer's clock input is charged by the chip's clock driver, so count it
    # with the sequencer and in the total
    charge, period = rise_charge(data, CLOCK_PIN, CLOCK_NODE, vdd, result.start, result.stop)
    pin = vdd * charge / period
    figure("clock_pin_ff", charge / vdd * 1e15)
    figure("clock_pin_uw", pin * 1e6)
    for block, name in POWER_BLOCKS:
        share = result.shares.get(block, 0.0) * vdd
        figure(name, (share + (pin if block == "sequencer" else 0.0)) * 1e6)
    shares = sum(result.shares.values())
    figure("shares_uw", shares * vdd * 1e6)
    figure("vdd_uw", result.total * vdd * 1e6)
    figure("supply_uw", (result.total * vdd + pin) * 1e6)

    # The shares leave out gate, body and charge currents, so they only come close
    error = shares / result.total - 1
    figure("share_error_pct", error * 100)
    if abs(error) > SHARE_TOLERANCE:
        raise MeasureError(f"the blocks' shares add up to {error:+.2%} of the supply current, more than {SHARE_TOLERANCE:.0%}")


POSTS = {
    "scan": post_scan,
    "sfdr": post_sfdr,
    "xtalk": post_xtalk,
    "settle": post_settle,
    "boost": post_boost,
    "stress": post_stress,
    "channel_stress": post_channel_stress,
    "first_track": post_first_track,
    "power": post_power,
}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in POSTS:
        print(f"usage: python3 -m amux.post {{{','.join(POSTS)}}}", file=sys.stderr)
        return 2
    try:
        POSTS[arguments[0]](run_folder(), supply())
    except (MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
