# Line fit tests

import numpy as np
import pytest

from amux import MeasureError, line_residual

X = np.linspace(0.1, 1.7, 9)
SLOPE = 0.98
INTERCEPT = 0.012


def expected_residuals(offsets):
    design = np.column_stack([X, np.ones_like(X)])
    hat = design @ np.linalg.pinv(design)
    return (np.eye(X.size) - hat) @ offsets


def fit_with(offsets):
    return line_residual(X, SLOPE * X + INTERCEPT + offsets)


def test_exact_line():
    result = line_residual(X, SLOPE * X + INTERCEPT)
    assert result.slope == pytest.approx(SLOPE, abs=1e-12)
    assert result.intercept == pytest.approx(INTERCEPT, abs=1e-12)
    assert result.max_abs_residual < 1e-12


@pytest.mark.parametrize("position", [0, X.size - 1])
def test_single_offset_point(position):
    offsets = np.zeros(X.size)
    offsets[position] = 5e-3
    result = fit_with(offsets)
    expected = expected_residuals(offsets)
    print(f"offset at point {position}: worst residual {result.worst_residual * 1e3:.4f} mV")
    assert np.allclose(result.residuals, expected, atol=1e-12)
    assert result.worst_index == position
    assert result.worst_residual == pytest.approx(expected[position], abs=1e-12)
    assert result.max_abs_residual == pytest.approx(abs(expected[position]), abs=1e-12)


@pytest.mark.parametrize(
    "positive, negative, worst, sign",
    [(3e-3, -2e-3, 2, 1.0), (2e-3, -3e-3, 6, -1.0)],
)
def test_worst_of_two_offsets(positive, negative, worst, sign):
    offsets = np.zeros(X.size)
    offsets[2] = positive
    offsets[6] = negative
    result = fit_with(offsets)
    expected = expected_residuals(offsets)
    print(f"offsets {positive:+.0e} and {negative:+.0e}: worst at point {result.worst_index}")
    assert result.worst_index == worst
    assert np.sign(result.worst_residual) == sign
    assert result.max_abs_residual == pytest.approx(np.max(np.abs(expected)), abs=1e-12)
    assert result.max_abs_residual == pytest.approx(abs(expected[worst]), abs=1e-12)


def test_bad_input_raises():
    with pytest.raises(MeasureError, match="at least 3"):
        line_residual([0.0, 1.0], [0.0, 1.0])
    with pytest.raises(MeasureError, match="y has"):
        line_residual([0.0, 1.0, 2.0], [0.0, 1.0, 2.0, 3.0])
    with pytest.raises(MeasureError, match="all x values are equal"):
        line_residual([1.0, 1.0, 1.0], [0.0, 1.0, 2.0])
    with pytest.raises(MeasureError, match="non-finite"):
        line_residual([0.0, 1.0, 2.0], [0.0, np.nan, 2.0])
