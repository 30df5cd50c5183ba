# Settling tail fit

import numpy as np

from amux.record import MeasureError, as_number, as_record

MINIMUM_POINTS = 5


def tail_time_constant(time, wave, final, upper, lower):
    time, wave = as_record(time, wave)
    final = as_number(final, "final")
    upper = as_number(upper, "upper")
    lower = as_number(lower, "lower")
    if not 0 < lower < upper:
        raise MeasureError(f"need 0 < lower < upper, got lower {lower:.3g} and upper {upper:.3g}")

    # Find the stretch between the two error bounds
    error = np.abs(wave - final)
    below_upper = np.flatnonzero(error < upper)
    if below_upper.size == 0:
        raise MeasureError(f"error never falls below upper {upper:.3g}")
    start = below_upper[0]
    below_lower = np.flatnonzero(error[start:] < lower)
    if below_lower.size == 0:
        raise MeasureError(f"error never falls below lower {lower:.3g}")
    stop = start + below_lower[0]
    count = stop - start
    if count < MINIMUM_POINTS:
        raise MeasureError(
            f"{count} points between error {upper:.3g} and {lower:.3g}, need {MINIMUM_POINTS}"
        )

    # Fit the log of the error
    stretch = time[start:stop] - time[start:stop].mean()
    log_error = np.log(error[start:stop])
    slope = np.sum(stretch * (log_error - log_error.mean())) / np.sum(stretch**2)
    if not slope < 0:
        raise MeasureError("error does not fall over the fitted stretch")
    return float(-1.0 / slope)
