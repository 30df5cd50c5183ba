# Coherent record spectrum

import math
from typing import NamedTuple

import numpy as np

from amux.record import MeasureError, as_number, as_vector

MINIMUM_POINTS = 16


class SfdrResult(NamedTuple):
    sfdr_db: float
    signal_bin: int
    spur_bin: int
    signal_amplitude: float
    spur_amplitude: float


def coherent_record(samples):
    record = as_vector(samples, "samples", minimum=MINIMUM_POINTS)
    size = record.size
    if size & (size - 1):
        raise MeasureError(f"record of {size} points is not a power of two")
    return record


def coherent_spectrum(samples):
    record = coherent_record(samples)
    size = record.size

    # Scale bins to peak volts
    amplitude = np.abs(np.fft.rfft(record - record.mean())) / size
    amplitude[1 : size // 2] *= 2
    amplitude[0] = 0.0
    return amplitude


def check_bin(bin, size, name):
    if isinstance(bin, bool) or not isinstance(bin, (int, np.integer)):
        raise MeasureError(f"{name} must be an integer, got {bin!r}")
    if not 1 <= bin <= size // 2:
        raise MeasureError(f"{name} {bin} outside bins 1..{size // 2}")
    return int(bin)


def sfdr_db(samples, signal_bin=None):
    amplitude = coherent_spectrum(samples)
    size = 2 * (amplitude.size - 1)

    # Pick signal and largest spur
    if signal_bin is None:
        signal_bin = int(np.argmax(amplitude[1:])) + 1
    else:
        signal_bin = check_bin(signal_bin, size, "signal_bin")
    others = amplitude.copy()
    others[0] = -1.0
    others[signal_bin] = -1.0
    spur_bin = int(np.argmax(others))

    signal = float(amplitude[signal_bin])
    spur = float(amplitude[spur_bin])
    if signal == 0.0:
        raise MeasureError(f"no signal in bin {signal_bin}")
    if spur == 0.0:
        raise MeasureError("no spur above zero; SFDR is unbounded")
    return SfdrResult(20 * math.log10(signal / spur), signal_bin, spur_bin, signal, spur)


def tone_db(samples, bin, reference_amplitude):
    amplitude = coherent_spectrum(samples)
    size = 2 * (amplitude.size - 1)
    bin = check_bin(bin, size, "bin")
    reference = as_number(reference_amplitude, "reference_amplitude")
    if reference <= 0:
        raise MeasureError(f"reference_amplitude must be positive, got {reference}")
    tone = float(amplitude[bin])
    if tone == 0.0:
        raise MeasureError(f"bin {bin} is exactly zero")
    return 20 * math.log10(tone / reference)


def sndr_db(samples, signal_bin):
    amplitude = coherent_spectrum(samples)
    size = 2 * (amplitude.size - 1)
    signal_bin = check_bin(signal_bin, size, "signal_bin")

    # Mean power of each bin; the Nyquist bin is a cosine of its full amplitude
    power = amplitude**2 / 2
    power[-1] = amplitude[-1] ** 2
    signal = float(power[signal_bin])
    rest = float(np.sum(power[1:]) - signal)
    if signal == 0.0:
        raise MeasureError(f"no signal in bin {signal_bin}")
    if rest <= 0.0:
        raise MeasureError("no noise or distortion above zero; SNDR is unbounded")
    return 10 * math.log10(signal / rest)
