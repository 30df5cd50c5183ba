# Fits of the block measurements

import math
from typing import NamedTuple

import numpy as np

from amux.record import MeasureError, as_vector

BOLTZMANN = 1.380649e-23

# Knee widths of the overdrive, from strong inversion down to a sharp threshold
KNEES = (0.01, 0.02, 0.04, 0.08, 0.16)
THRESHOLD_STEPS = 400


class Polynomial(NamedTuple):
    coefficients: tuple
    max_error: float

    def __call__(self, x):
        return np.polynomial.polynomial.polyval(x, self.coefficients)


class RonFit(NamedTuple):
    series: float
    scale: float
    threshold: float
    knee: float
    max_error: float

    def __call__(self, vgs):
        return self.series + self.scale / overdrive(vgs, self.threshold, self.knee)


def paired(x, y, names, minimum):
    x = as_vector(x, names[0], minimum=minimum)
    y = as_vector(y, names[1], minimum=minimum)
    if x.size != y.size:
        raise MeasureError(f"{names[0]} has {x.size} points, {names[1]} has {y.size}")
    return x, y


def fit_polynomial(x, y, degree, names=("x", "y")):
    x, y = paired(x, y, names, degree + 2)
    if np.unique(x).size <= degree:
        raise MeasureError(f"{names[0]} has fewer than {degree + 1} distinct values")
    coefficients = np.polynomial.polynomial.polyfit(x, y, degree)
    error = float(np.max(np.abs(np.polynomial.polynomial.polyval(x, coefficients) - y)))
    return Polynomial(tuple(float(c) for c in coefficients), error)


def overdrive(vgs, threshold, knee):
    # Smooth max(vgs - threshold, 0), so one curve covers strong inversion and the knee
    x = (np.asarray(vgs, dtype=float) - threshold) / knee
    return knee * np.logaddexp(0.0, x)


def fit_ron(vgs, ron):
    """Ron = series + scale / overdrive(vgs), least relative error, series and scale not negative."""
    vgs, ron = paired(vgs, ron, ("vgs", "ron"), 4)
    if np.any(ron <= 0):
        raise MeasureError(f"on-resistance not positive: {ron[ron <= 0][0]:.6g} ohm")
    if np.ptp(vgs) <= 0:
        raise MeasureError("all gate voltages are equal; no overdrive to fit")

    # Solve series and scale for each threshold and knee, weighted by 1/ron
    weights = 1.0 / ron
    lowest = float(np.min(vgs))
    best = None
    for knee in KNEES:
        for threshold in np.linspace(lowest - 2.0, lowest + 4 * knee, THRESHOLD_STEPS):
            basis = np.column_stack((weights, weights / overdrive(vgs, threshold, knee)))
            (series, scale), *_ = np.linalg.lstsq(basis, np.ones_like(ron), rcond=None)
            if series < 0 or scale <= 0:
                continue
            error = float(np.max(np.abs(series + scale / overdrive(vgs, threshold, knee) - ron) / ron))
            if best is None or error < best.max_error:
                best = RonFit(float(series), float(scale), float(threshold), knee, error)
    if best is None:
        raise MeasureError("no threshold gives a positive series resistance and scale")
    return best


def noise_rms(frequency, density):
    """Integrated rms of an output noise density in V/sqrt(Hz), trapezoids on a linear axis."""
    frequency, density = paired(frequency, density, ("frequency", "density"), 3)
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("noise frequencies are not increasing")
    if frequency[0] < 0 or np.any(density < 0):
        raise MeasureError("negative frequency or noise density")
    power = density**2
    return math.sqrt(float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency))))


def kt_over_c(farads, celsius):
    if farads <= 0:
        raise MeasureError(f"capacitance not positive: {farads}")
    return math.sqrt(BOLTZMANN * (celsius + 273.15) / farads)
