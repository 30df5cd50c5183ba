# Bench figures from raw files

import os
import sys
from pathlib import Path

import numpy as np

from amux.held import falling_edges, held_samples, rising_edges, sample_at
from amux.linefit import line_residual
from amux.rawfile import read_raw
from amux.record import MeasureError
from amux.settling import tail_time_constant
from amux.spectrum import sfdr_db, tone_db
from amux.stress import parse_listing, scan, well_forward_bias

SCAN_INPUTS = (0.45, 0.75, 1.05, 1.35)
RECORD = 128
WARMUP = 8
SIGNAL_BIN = 13
AGGRESSOR_AMPLITUDE = 0.5
DROOP_DELAY = 30e-9
SETTLE_LOW = 0.4
SETTLE_HIGH = 1.4
SETTLE_STEPS = 6
SETTLE_GUARD = 5e-9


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
    data = read_raw(folder / name)

    # Vectors made by let are written as voltages
    for vector in needed:
        if vector not in data and f"v({vector})" in data:
            data[vector] = data[f"v({vector})"]
    absent = [vector for vector in needed if vector not in data]
    if absent:
        raise MeasureError(f"{name} lacks {', '.join(absent)}")
    return data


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
    figure("gain", -fit.slope)
    figure("samples", samples.values.size)
    figure("max_residual_mv", fit.max_abs_residual * 1e3)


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


# Gate oxide stress and p-well bias
def post_stress(folder, vdd):
    devices = parse_listing((folder / "listing.txt").read_text())
    data = read_raw(folder / "stress.raw")
    result = scan(devices, data, vdd)
    print(f"worst device {result.device}, {result.pair}, {result.worst_v:.4f} V at {result.time * 1e9:.3f} ns")
    figure("devices", len(devices))
    figure("excess_mv", result.excess_mv)
    well = well_forward_bias(devices, data)
    if well.none:
        raise MeasureError("no device sits in an isolated p-well")
    print(f"p-well forward bias {well.worst_v:.4f} V on {well.device} {well.terminal} at {well.time * 1e9:.3f} ns")
    figure("well_forward_mv", well.worst_v * 1e3)


POSTS = {
    "scan": post_scan,
    "sfdr": post_sfdr,
    "xtalk": post_xtalk,
    "settle": post_settle,
    "stress": post_stress,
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
