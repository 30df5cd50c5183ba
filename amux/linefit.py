# Straight line fit

from typing import NamedTuple

import numpy as np

from amux.record import MeasureError, as_vector


class FitResult(NamedTuple):
    slope: float
    intercept: float
    residuals: np.ndarray
    max_abs_residual: float
    worst_index: int
    worst_residual: float


def line_residual(x, y):
    x = as_vector(x, "x", minimum=3)
    y = as_vector(y, "y", minimum=3)
    if x.size != y.size:
        raise MeasureError(f"x has {x.size} points, y has {y.size}")
    if np.ptp(x) == 0:
        raise MeasureError("all x values are equal; no slope to fit")

    # Fit about the means
    x_mean = x.mean()
    y_mean = y.mean()
    slope = float(np.sum((x - x_mean) * (y - y_mean)) / np.sum((x - x_mean) ** 2))
    intercept = float(y_mean - slope * x_mean)

    residuals = y - (slope * x + intercept)
    worst = int(np.argmax(np.abs(residuals)))
    return FitResult(slope, intercept, residuals, float(abs(residuals[worst])), worst, float(residuals[worst]))
