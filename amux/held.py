# Edges and held samples

from typing import NamedTuple

import numpy as np

from amux.record import MeasureError, as_number, as_record, as_vector


class HeldSamples(NamedTuple):
    values: np.ndarray
    instants: np.ndarray


def crossings(time, wave, threshold, direction):
    time, wave = as_record(time, wave)
    threshold = as_number(threshold, "threshold")

    # Carry the side through samples that sit on the threshold
    side = np.sign(wave - threshold)
    known = np.flatnonzero(side)
    if known.size == 0:
        return np.empty(0)
    last_known = np.maximum(np.searchsorted(known, np.arange(side.size), side="right") - 1, 0)
    carried = side[known[last_known]]

    # Interpolate each change of side
    before = np.flatnonzero(np.diff(carried) == 2 * direction)
    after = before + 1
    fraction = (threshold - wave[before]) / (wave[after] - wave[before])
    return time[before] + fraction * (time[after] - time[before])


def rising_edges(time, wave, threshold):
    return crossings(time, wave, threshold, 1)


def falling_edges(time, wave, threshold):
    return crossings(time, wave, threshold, -1)


def sample_at(time, wave, instants):
    time, wave = as_record(time, wave)
    instants = as_vector(np.atleast_1d(instants), "instants", minimum=1)
    outside = np.flatnonzero((instants < time[0]) | (instants > time[-1]))
    if outside.size:
        index = outside[0]
        raise MeasureError(
            f"instant {instants[index]:.6g} s lies outside the record "
            f"[{time[0]:.6g}, {time[-1]:.6g}] s"
        )
    return np.interp(instants, time, wave)


def held_samples(time, hold, trk_req, vdd, lead=2e-9):
    time, hold = as_record(time, hold, "hold")
    time, trk_req = as_record(time, trk_req, "trk_req")
    vdd = as_number(vdd, "vdd")
    lead = as_number(lead, "lead")
    if vdd <= 0:
        raise MeasureError(f"vdd must be positive, got {vdd}")
    if lead < 0:
        raise MeasureError(f"lead must not be negative, got {lead}")

    edges = rising_edges(time, trk_req, vdd / 2)
    if edges.size < 2:
        raise MeasureError(f"trk_req has {edges.size} rising edges, need at least 2")

    # Read each hold phase just before the next track request
    instants = edges[1:] - lead
    values = sample_at(time, hold, instants)

    # Refuse reads that land inside a track phase
    request = sample_at(time, trk_req, instants)
    tracking = np.flatnonzero(request >= vdd / 2)
    if tracking.size:
        index = tracking[0]
        raise MeasureError(
            f"read instant {instants[index]:.6g} s for sample {index} falls while trk_req "
            f"is high; lead {lead:.3g} s is longer than the hold phase"
        )
    return HeldSamples(values, instants)
