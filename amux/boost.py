# Boost completion: when the switch gate settles in each track

from typing import NamedTuple

import numpy as np

from amux.held import rising_edges, sample_at
from amux.record import MeasureError, as_number, as_record

# Read the final gate ahead of the pre_b edge, whose kick moves g
SAMPLING_LEAD = 0.2e-9
# A step of at most this much is a small step
SMALL_STEP = 0.3
STEP_TOLERANCE = 1e-3
# The source must sit at its level when the track ends
LEVEL_TOLERANCE = 0.02


class Completion(NamedTuple):
    time: float
    final: float


class Track(NamedTuple):
    previous: float
    level: float
    completion: float
    final: float

    @property
    def step(self):
        return self.level - self.previous

    @property
    def small(self):
        return abs(self.step) <= SMALL_STEP + STEP_TOLERANCE


def completion_time(time, wave, start, stop, band):
    time, wave = as_record(time, wave)
    start = as_number(start, "start")
    stop = as_number(stop, "stop")
    band = as_number(band, "band")
    if band <= 0:
        raise MeasureError(f"band must be positive, got {band:.3g}")
    if not start < stop:
        raise MeasureError(f"start {start:.6g} s is not before stop {stop:.6g} s")
    final = float(sample_at(time, wave, stop)[0])
    first = float(sample_at(time, wave, start)[0])

    # The window from start to stop, its ends interpolated
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([first], wave[inside], [final]))

    # Find the last point outside the band, then where the wave enters it for good
    outside = np.flatnonzero(np.abs(values - final) > band)
    if outside.size == 0:
        return Completion(0.0, final)
    last = outside[-1]
    after = last + 1
    target = final + band * np.sign(values[last] - final)
    fraction = (target - values[last]) / (values[after] - values[last])
    return Completion(float(times[last] + fraction * (times[after] - times[last]) - start), final)


def track_completions(time, gate, trk, pre_b, source, levels, vdd, band):
    time, gate = as_record(time, gate, "g")
    time, trk = as_record(time, trk, "trk")
    time, pre_b = as_record(time, pre_b, "pre_b")
    time, source = as_record(time, source, "in")
    vdd = as_number(vdd, "vdd")

    # One track per level, each ended by the pre_b rise after it
    starts = rising_edges(time, trk, vdd / 2)
    ends = rising_edges(time, pre_b, vdd / 2)
    if starts.size != len(levels):
        raise MeasureError(f"{starts.size} tracks, the sequence gives {len(levels)}")
    tracks = []
    for index, start in enumerate(starts):
        later = ends[ends > start]
        if later.size == 0:
            raise MeasureError(f"track {index} at {start * 1e9:.3f} ns has no pre_b rise after it")
        stop = later[0] - SAMPLING_LEAD
        level = float(sample_at(time, source, stop)[0])
        if abs(level - levels[index]) > LEVEL_TOLERANCE:
            raise MeasureError(
                f"track {index}: the input is {level:.4f} V at the sampling instant, "
                f"the sequence gives {levels[index]:.3f} V"
            )
        if index == 0:
            continue
        completion = completion_time(time, gate, start, stop, band)
        tracks.append(Track(levels[index - 1], levels[index], completion.time, completion.final))
    return tracks
