# Boost completion tests

import numpy as np
import pytest

from amux import MeasureError
from amux.boost import SMALL_STEP, completion_time, track_completions

START = 2e-9
STOP = 40e-9
BAND = 0.02


def approach(tau, final, first, stop=STOP):
    # Space points unevenly, as a transient run does
    steps = np.tile([10e-12, 17e-12, 25e-12], 4000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= stop + 1e-9]
    elapsed = np.maximum(time - START, 0.0)
    wave = final + (first - final) * np.exp(-elapsed / tau)
    return time, wave


@pytest.mark.parametrize("first, final", [(0.0, 3.0), (3.0, 0.5)])
def test_known_completion(first, final):
    time, wave = approach(2e-9, final, first)
    result = completion_time(time, wave, START, STOP, BAND)
    expected = 2e-9 * np.log(abs(final - first) / BAND)
    print(f"{first} to {final} V: {result.time * 1e9:.4f} ns against {expected * 1e9:.4f} ns")
    assert result.time == pytest.approx(expected, rel=2e-3)
    assert result.final == pytest.approx(final, abs=1e-6)


def test_double_time_constant():
    fast = completion_time(*approach(1e-9, 2.5, 0.0), START, STOP, BAND).time
    slow = completion_time(*approach(2e-9, 2.5, 0.0), START, STOP, BAND).time
    print(f"ratio {slow / fast:.5f}")
    assert slow / fast == pytest.approx(2.0, rel=2e-3)


def test_wider_band_is_earlier():
    time, wave = approach(2e-9, 2.5, 0.0)
    narrow = completion_time(time, wave, START, STOP, BAND).time
    wide = completion_time(time, wave, START, STOP, 2 * BAND).time
    print(f"narrow {narrow * 1e9:.4f} ns, wide {wide * 1e9:.4f} ns")
    assert narrow - wide == pytest.approx(2e-9 * np.log(2), rel=5e-3)


def test_last_exit_counts():
    # A wave that enters the band, leaves it and settles later is judged by its last exit
    time, wave = approach(1e-9, 2.5, 0.0)
    bump = (time > 20e-9) & (time < 21e-9)
    wave = np.where(bump, wave + 0.1, wave)
    result = completion_time(time, wave, START, STOP, BAND)
    print(f"completion {result.time * 1e9:.4f} ns")
    assert result.time == pytest.approx(21e-9 - START, abs=0.05e-9)


def test_settled_from_start_is_zero():
    time = np.linspace(0, 50e-9, 501)
    wave = np.full(time.size, 2.0)
    assert completion_time(time, wave, START, STOP, BAND).time == 0.0


@pytest.mark.parametrize("start, stop, band, message", [
    (STOP, START, BAND, "is not before"),
    (START, STOP, 0.0, "must be positive"),
    (START, 80e-9, BAND, "outside the record"),
])
def test_bad_window_raises(start, stop, band, message):
    time, wave = approach(1e-9, 2.5, 0.0)
    with pytest.raises(MeasureError, match=message):
        completion_time(time, wave, start, stop, band)


def test_garbled_wave_raises():
    time, wave = approach(1e-9, 2.5, 0.0)
    wave[10] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        completion_time(time, wave, START, STOP, BAND)


LEVELS = (0.7, 0.4, 1.4, 1.1)
VDD = 1.8


def tracks_record(taus, levels=LEVELS, invert=False):
    time = np.arange(0, len(levels) * 100e-9 + 20e-9, 10e-12)
    trk = np.zeros(time.size)
    pre_b = np.full(time.size, VDD)
    gate = np.zeros(time.size)
    source = np.full(time.size, levels[0])
    for index, (level, tau) in enumerate(zip(levels, taus)):
        rise = 61.5e-9 + index * 100e-9
        high = (time >= rise) & (time < rise + 39.5e-9)
        trk[high] = VDD
        pre_b[(time >= rise - 1e-9) & (time < rise + 38.5e-9)] = 0.0
        final = level + 1.7
        gate = np.where(high, final * (1 - np.exp(-np.maximum(time - rise, 0.0) / tau)), gate)
        source = np.where(time >= rise - 30e-9, level, source)
    if invert:
        trk = VDD - trk
    return time, gate, trk, pre_b, source


def test_tracks_known_answer():
    taus = (1e-9, 1e-9, 2e-9, 1e-9)
    tracks = track_completions(*tracks_record(taus), LEVELS, VDD, BAND)
    assert [track.level for track in tracks] == list(LEVELS[1:])
    for track, tau in zip(tracks, taus[1:]):
        expected = tau * np.log((track.level + 1.7) / BAND)
        print(f"{track.previous} to {track.level} V: {track.completion * 1e9:.4f} ns, small {track.small}")
        assert track.completion == pytest.approx(expected, rel=5e-3)
    assert [track.small for track in tracks] == [True, False, True]
    assert abs(tracks[1].step) > SMALL_STEP


def test_swapped_trk_edge_raises():
    # The inverted edges start each window at a track end, where the input has moved on
    with pytest.raises(MeasureError, match="the sequence gives|tracks"):
        track_completions(*tracks_record((1e-9,) * 4, invert=True), LEVELS, VDD, BAND)


def test_wrong_levels_raise():
    with pytest.raises(MeasureError, match="the sequence gives"):
        track_completions(*tracks_record((1e-9,) * 4), (0.7, 0.4, 1.4, 1.2), VDD, BAND)
