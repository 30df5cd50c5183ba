# Fit tests

import math

import numpy as np
import pytest

from amux import MeasureError
from amux.fits import fit_polynomial, fit_ron, kt_over_c, noise_rms, overdrive


def test_polynomial_known_answer():
    x = np.linspace(0.3, 1.5, 13)
    y = 0.008 + 0.002 * x - 0.0008 * x**2 + 0.00014 * x**3
    fit = fit_polynomial(x, y, 4)
    print(fit)
    assert fit.coefficients[:4] == pytest.approx((0.008, 0.002, -0.0008, 0.00014), abs=1e-10)
    assert abs(fit.coefficients[4]) < 1e-10
    assert fit.max_error < 1e-12
    assert fit(0.9) == pytest.approx(0.008 + 0.0018 - 0.000648 + 0.00010206, abs=1e-12)


def test_polynomial_refuses_too_few_points():
    with pytest.raises(MeasureError, match="at least 6"):
        fit_polynomial([0.1, 0.2, 0.3], [1, 2, 3], 4)
    with pytest.raises(MeasureError, match="distinct"):
        fit_polynomial([0.5] * 8, np.arange(8.0), 4)


def test_overdrive_is_a_smooth_threshold():
    assert overdrive(1.7, 1.0, 0.01) == pytest.approx(0.7, abs=1e-12)
    assert overdrive(1.0, 1.0, 0.05) == pytest.approx(0.05 * math.log(2), abs=1e-12)
    assert overdrive(0.5, 1.0, 0.05) == pytest.approx(0.05 * math.exp(-10), rel=1e-3)


def test_ron_fit_recovers_known_curve():
    vgs = np.concatenate([np.linspace(1.50, 1.58, 13), np.linspace(1.67, 1.75, 13), np.linspace(1.84, 1.92, 13)])
    ron = 180 + 55 / overdrive(vgs, 1.05, 0.08)
    fit = fit_ron(vgs, ron)
    print(fit)
    assert fit.max_error < 2e-3
    assert fit(1.71) == pytest.approx(180 + 55 / overdrive(1.71, 1.05, 0.08), rel=2e-3)
    # Doubling the resistance doubles the fit, not its threshold
    double = fit_ron(vgs, 2 * ron)
    assert double(1.71) == pytest.approx(2 * fit(1.71), rel=2e-3)


def test_ron_fit_follows_a_switch_near_its_threshold():
    vgs = np.linspace(0.9, 1.6, 15)
    ron = 150 + 40 / overdrive(vgs, 0.85, 0.04)
    fit = fit_ron(vgs, ron)
    print(fit)
    assert fit(0.9) == pytest.approx(150 + 40 / overdrive(0.9, 0.85, 0.04), rel=0.01)
    assert fit.max_error < 0.05


def test_ron_fit_refuses_bad_input():
    with pytest.raises(MeasureError, match="not positive"):
        fit_ron([1.5, 1.6, 1.7, 1.8], [260, 0, 250, 240])
    with pytest.raises(MeasureError, match="vgs has 5 points, ron has 4"):
        fit_ron([1.5, 1.6, 1.7, 1.8, 1.9], [260, 255, 250, 245])
    with pytest.raises(MeasureError, match="all gate voltages are equal"):
        fit_ron([1.7] * 5, [260, 261, 262, 263, 264])
    with pytest.raises(MeasureError, match="non-finite"):
        fit_ron([1.5, 1.6, 1.7, math.nan], [260, 255, 250, 245])


def test_noise_of_an_rc_integrates_to_kt_over_c():
    # Thermal noise of R across C: 4kTR / (1 + (2 pi f R C)^2)
    ohms, farads, kelvin = 500.0, 2e-12, 300.15
    frequency = np.logspace(3, 12, 400)
    density = np.sqrt(4 * 1.380649e-23 * kelvin * ohms / (1 + (2 * np.pi * frequency * ohms * farads) ** 2))
    rms = noise_rms(frequency, density)
    expected = kt_over_c(farads, kelvin - 273.15)
    print(f"{rms * 1e6:.4f} uV against kT/C {expected * 1e6:.4f} uV")
    assert expected == pytest.approx(45.52e-6, rel=1e-3)
    assert rms == pytest.approx(expected, rel=0.01)
    assert noise_rms(frequency, 2 * density) == pytest.approx(2 * rms, rel=1e-9)


def test_noise_refuses_bad_spectra():
    with pytest.raises(MeasureError, match="not increasing"):
        noise_rms([1e3, 1e4, 1e4], [1e-9, 1e-9, 1e-9])
    with pytest.raises(MeasureError, match="negative"):
        noise_rms([1e3, 1e4, 1e5], [1e-9, -1e-9, 1e-9])
    with pytest.raises(MeasureError, match="at least 3"):
        noise_rms([1e3, 1e4], [1e-9, 1e-9])
    with pytest.raises(MeasureError, match="not positive"):
        kt_over_c(0.0, 27)
