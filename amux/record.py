# Record checks

import math
import re

import numpy as np


class MeasureError(ValueError):
    pass


def as_vector(values, name, minimum=2):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: not a numeric vector ({error})") from None
    if array.ndim != 1:
        raise MeasureError(f"{name}: expected a 1-D vector, got shape {array.shape}")
    if array.size < minimum:
        raise MeasureError(f"{name}: {array.size} points, need at least {minimum}")
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise MeasureError(f"{name}: non-finite value at index {bad[0]} ({bad.size} in all)")
    return array


def as_time(values, name="time", minimum=2):
    time = as_vector(values, name, minimum)
    steps = np.diff(time)
    bad = np.flatnonzero(steps <= 0)
    if bad.size:
        index = bad[0]
        raise MeasureError(
            f"{name}: not strictly increasing at index {index + 1} "
            f"({time[index]:.6g} then {time[index + 1]:.6g})"
        )
    return time


def as_record(time, wave, name="wave", minimum=2):
    time = as_time(time, minimum=minimum)
    wave = as_vector(wave, name, minimum)
    if wave.size != time.size:
        raise MeasureError(f"{name}: {wave.size} points against {time.size} time points")
    return time, wave


def as_number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: not a number ({value!r})") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name}: not finite ({number})")
    return number


PRINTED = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")


def printed_figures(text):
    """Every "name = number" line, the last of each name."""
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"unparsed number in {line.strip()!r}") from None
    return found
