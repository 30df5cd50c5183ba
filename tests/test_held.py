# Edge and held sample tests

import numpy as np
import pytest

from amux import MeasureError, falling_edges, held_samples, rising_edges, sample_at

VDD = 1.8
PERIOD = 100e-9
TRACK = 25e-9
RAMP = 0.1e-9
STEP = 0.05e-9
HELD = (0.31, 0.72, 0.18, 1.05, 0.44)


def track_and_hold():
    count = len(HELD) + 1
    time = np.arange(0, count * PERIOD + STEP / 2, STEP)
    phase = time % PERIOD
    cycle = np.minimum(time // PERIOD, count - 1).astype(int)

    # Build trk_req with finite edges
    request = np.clip(phase / RAMP, 0, 1) * VDD
    request = np.where(phase > TRACK, np.clip(1 - (phase - TRACK) / RAMP, 0, 1) * VDD, request)

    # Track a slope, then hold the value reached
    held = np.array((0.0,) + HELD)
    level = held[np.minimum(cycle + 1, len(HELD))]
    tracking = level - 0.05 * (TRACK - np.minimum(phase, TRACK)) / TRACK
    hold = np.where(phase < TRACK, tracking, level)
    hold = np.where(cycle >= len(HELD), 0.0, hold)
    return time, hold, request


def test_edges_on_piecewise_line():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    wave = np.array([0.0, 0.0, 2.0, 2.0, 0.0, 0.0, 2.0])
    rising = rising_edges(time, wave, 0.5)
    falling = falling_edges(time, wave, 0.5)
    print(f"rising {rising}, falling {falling}")
    assert np.allclose(rising, [1.25, 5.25], atol=1e-12)
    assert np.allclose(falling, [3.75], atol=1e-12)


def test_edge_through_a_sample_on_threshold():
    time = np.arange(6.0)
    wave = np.array([0.0, 1.0, 2.0, 1.0, 1.0, 0.0])
    assert np.allclose(rising_edges(time, wave, 1.0), [1.0])
    assert np.allclose(falling_edges(time, wave, 1.0), [4.0])

    # Touch without crossing
    touch = np.array([0.0, 1.0, 0.0, 0.5, 0.0, 0.0])
    assert rising_edges(time, touch, 1.0).size == 0
    assert falling_edges(time, touch, 1.0).size == 0


def test_edges_reject_bad_records():
    time = np.arange(5.0)
    with pytest.raises(MeasureError, match="not strictly increasing"):
        rising_edges(np.array([0.0, 1.0, 3.0, 2.0, 4.0]), time, 1.0)
    with pytest.raises(MeasureError, match="non-finite"):
        falling_edges(time, np.array([0.0, np.nan, 1.0, 0.0, 1.0]), 0.5)
    with pytest.raises(MeasureError, match="points against"):
        rising_edges(time, np.arange(4.0), 1.0)
    with pytest.raises(MeasureError, match="need at least"):
        rising_edges(np.array([0.0]), np.array([1.0]), 0.5)
    with pytest.raises(MeasureError, match="threshold"):
        rising_edges(time, time, float("nan"))


def test_sample_at_interpolates():
    time = np.array([0.0, 1e-9, 3e-9])
    wave = np.array([0.0, 1.0, -1.0])
    values = sample_at(time, wave, [0.5e-9, 2e-9, 3e-9])
    assert np.allclose(values, [0.5, 0.0, -1.0])


def test_sample_at_outside_record_raises():
    time = np.array([0.0, 1e-9, 3e-9])
    wave = np.array([0.0, 1.0, -1.0])
    with pytest.raises(MeasureError, match="outside"):
        sample_at(time, wave, [1e-9, 3.1e-9])
    with pytest.raises(MeasureError, match="outside"):
        sample_at(time, wave, [-1e-12])
    with pytest.raises(MeasureError, match="instants"):
        sample_at(time, wave, [])
    with pytest.raises(MeasureError, match="non-finite"):
        sample_at(time, wave, [float("nan")])


def test_held_samples_known_answer():
    time, hold, request = track_and_hold()
    result = held_samples(time, hold, request, VDD)
    edges = rising_edges(time, request, VDD / 2)
    print(f"{edges.size} track requests, held samples {np.round(result.values, 4)}")
    assert edges.size == len(HELD) + 1
    assert np.allclose(result.values, HELD, atol=1e-9)
    assert np.allclose(result.instants, edges[1:] - 2e-9, atol=1e-15)
    assert np.allclose(result.instants, np.arange(1, len(HELD) + 1) * PERIOD + RAMP / 2 - 2e-9, atol=1e-13)


def test_held_samples_lead_reads_earlier():
    time, hold, request = track_and_hold()
    near = held_samples(time, hold, request, VDD, lead=1e-9)
    far = held_samples(time, hold, request, VDD, lead=10e-9)
    assert np.allclose(near.instants - far.instants, 9e-9, atol=1e-15)
    assert np.allclose(far.values, HELD, atol=1e-9)


def test_held_samples_refuse_reads_in_track_phase():
    time, hold, request = track_and_hold()
    with pytest.raises(MeasureError, match="hold phase"):
        held_samples(time, hold, request, VDD, lead=80e-9)


def test_held_samples_need_two_edges():
    time, hold, request = track_and_hold()
    first = time < 0.5 * PERIOD
    with pytest.raises(MeasureError, match="rising edges"):
        held_samples(time[first], hold[first], request[first], VDD)
    with pytest.raises(MeasureError, match="rising edges"):
        held_samples(time, hold, request, 5.0)


def test_held_samples_reject_bad_input():
    time, hold, request = track_and_hold()
    broken = hold.copy()
    broken[100] = np.inf
    with pytest.raises(MeasureError, match="hold"):
        held_samples(time, broken, request, VDD)
    with pytest.raises(MeasureError, match="lead"):
        held_samples(time, hold, request, VDD, lead=-1e-9)
    with pytest.raises(MeasureError, match="vdd"):
        held_samples(time, hold, request, 0.0)


# Printed figures of a bench log
def test_printed_figures_known_answer():
    from amux.record import printed_figures

    text = "step 1: up\ngain = 0.981\nmodel.sfdr_db = -80.5e0\n  tau_ns=1.7\ngain = 0.975\nnote: x = y\n"
    assert printed_figures(text) == {"gain": 0.975, "model.sfdr_db": -80.5, "tau_ns": 1.7}


def test_printed_figures_garbled_number_fails():
    from amux.record import printed_figures

    with pytest.raises(MeasureError, match="unparsed"):
        printed_figures("gain = 0.9.8\n")
