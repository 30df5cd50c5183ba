# Settling tail tests

import numpy as np
import pytest

from amux import MeasureError, tail_time_constant

FINAL = 0.9
START = 1e-9


def approach(tau, sign, stop=40e-9):
    # Space points unevenly, as a transient run does
    steps = np.tile([20e-12, 35e-12, 50e-12], 2000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= stop]
    error = 0.8 * np.exp(-np.maximum(time - START, 0) / tau)
    return time, FINAL - sign * error


@pytest.mark.parametrize("sign", [1, -1])
def test_known_time_constant(sign):
    time, wave = approach(2e-9, sign)
    tau = tail_time_constant(time, wave, FINAL, 0.1, 1e-4)
    print(f"{'rising' if sign > 0 else 'falling'} approach: tau {tau * 1e9:.5f} ns")
    assert tau == pytest.approx(2e-9, rel=1e-6)


def test_double_time_constant():
    time, wave = approach(2e-9, 1)
    time_slow, wave_slow = approach(4e-9, 1, stop=80e-9)
    fast = tail_time_constant(time, wave, FINAL, 0.1, 1e-4)
    slow = tail_time_constant(time_slow, wave_slow, FINAL, 0.1, 1e-4)
    print(f"tau ratio {slow / fast:.6f}")
    assert slow / fast == pytest.approx(2.0, rel=1e-6)


def test_too_few_points_raise():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9, 5e-9, 6e-9, 7e-9])
    wave = FINAL - 0.8 * np.exp(-time / 0.5e-9)
    with pytest.raises(MeasureError, match="need 5"):
        tail_time_constant(time, wave, FINAL, 0.1, 1e-4)


def test_error_that_never_settles_raises():
    time, wave = approach(2e-9, 1, stop=10e-9)
    with pytest.raises(MeasureError, match="never falls below lower"):
        tail_time_constant(time, wave, FINAL, 0.1, 1e-4)
    with pytest.raises(MeasureError, match="never falls below upper"):
        tail_time_constant(time, wave, FINAL + 1.0, 0.1, 1e-4)


def test_error_that_grows_raises():
    time = np.linspace(0, 10e-9, 101)
    error = 0.01 * np.exp(time / 5e-9)
    error[-1] = 1e-6
    with pytest.raises(MeasureError, match="does not fall"):
        tail_time_constant(time, FINAL + error, FINAL, 0.1, 1e-4)


def test_bad_bounds_and_records_raise():
    time, wave = approach(2e-9, 1)
    with pytest.raises(MeasureError, match="lower < upper"):
        tail_time_constant(time, wave, FINAL, 1e-4, 0.1)
    backwards = time.copy()
    backwards[10], backwards[11] = backwards[11], backwards[10]
    with pytest.raises(MeasureError, match="not strictly increasing"):
        tail_time_constant(backwards, wave, FINAL, 0.1, 1e-4)
    with pytest.raises(MeasureError, match="final"):
        tail_time_constant(time, wave, float("nan"), 0.1, 1e-4)
