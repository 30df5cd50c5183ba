# Spectrum and SFDR tests

import math

import numpy as np
import pytest

from amux import MeasureError, coherent_spectrum, sfdr_db, tone_db
from amux.spectrum import sndr_db

SIZE = 128
INDEX = np.arange(SIZE)


def tone(amplitude, bin, phase=0.0):
    return amplitude * np.sin(2 * np.pi * bin * INDEX / SIZE + phase)


def test_full_scale_sine_reads_its_amplitude():
    amplitude = coherent_spectrum(tone(0.7, 13, phase=0.4) + 0.25)
    print(f"bin 13 reads {amplitude[13]:.12f} V")
    assert amplitude.size == SIZE // 2 + 1
    assert amplitude[13] == pytest.approx(0.7, abs=1e-12)
    assert amplitude[0] == 0.0
    assert np.max(np.delete(amplitude, 13)) < 1e-12


def test_nyquist_bin_not_doubled():
    amplitude = coherent_spectrum(0.3 * np.cos(np.pi * INDEX))
    assert amplitude[SIZE // 2] == pytest.approx(0.3, abs=1e-12)


def test_sfdr_known_answer():
    result = sfdr_db(tone(0.5, 13) + tone(0.5e-3, 26))
    print(f"SFDR {result.sfdr_db:.4f} dB, signal bin {result.signal_bin}, spur bin {result.spur_bin}")
    assert result.sfdr_db == pytest.approx(60.0, abs=0.01)
    assert result.signal_bin == 13
    assert result.spur_bin == 26
    assert result.signal_amplitude == pytest.approx(0.5, abs=1e-12)
    assert result.spur_amplitude == pytest.approx(0.5e-3, abs=1e-12)


def test_sfdr_picks_largest_spur_in_either_order():
    larger_first = sfdr_db(tone(0.5, 13) + tone(2e-3, 26) + tone(1e-3, 39))
    larger_last = sfdr_db(tone(0.5, 13) + tone(1e-3, 26) + tone(2e-3, 39))
    print(f"spur bins {larger_first.spur_bin} and {larger_last.spur_bin}")
    assert larger_first.spur_bin == 26
    assert larger_last.spur_bin == 39
    expected = 20 * math.log10(0.5 / 2e-3)
    assert larger_first.sfdr_db == pytest.approx(expected, abs=0.01)
    assert larger_last.sfdr_db == pytest.approx(expected, abs=0.01)


def test_sfdr_tracks_signal_amplitude():
    base = sfdr_db(tone(0.25, 13) + tone(0.5e-3, 26))
    doubled = sfdr_db(tone(0.5, 13) + tone(0.5e-3, 26))
    print(f"doubling the signal adds {doubled.sfdr_db - base.sfdr_db:.4f} dB")
    assert doubled.sfdr_db - base.sfdr_db == pytest.approx(20 * math.log10(2), abs=1e-6)


def test_sfdr_uses_given_signal_bin():
    result = sfdr_db(tone(0.5, 13) + tone(0.5e-3, 26), signal_bin=26)
    assert result.signal_bin == 26
    assert result.spur_bin == 13
    assert result.sfdr_db == pytest.approx(-60.0, abs=0.01)


def test_tone_db_known_answer():
    level = tone_db(tone(0.5, 13) + tone(0.5e-3, 26), 26, 0.5)
    print(f"bin 26 at {level:.4f} dB against 0.5 V")
    assert level == pytest.approx(-60.0, abs=0.01)
    assert tone_db(tone(0.5e-3, 13), 13, 0.5) == pytest.approx(-60.0, abs=1e-9)
    assert tone_db(tone(1e-3, 13), 13, 0.5) == pytest.approx(-60.0 + 20 * math.log10(2), abs=1e-9)


def test_bad_records_raise():
    with pytest.raises(MeasureError, match="power of two"):
        sfdr_db(np.sin(np.arange(100)))
    with pytest.raises(MeasureError, match="at least 16"):
        sfdr_db(np.sin(np.arange(8)))
    with pytest.raises(MeasureError, match="at least 16"):
        coherent_spectrum([])
    broken = tone(0.5, 13)
    broken[5] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        sfdr_db(broken)
    with pytest.raises(MeasureError, match="signal_bin"):
        sfdr_db(tone(0.5, 13), signal_bin=SIZE // 2 + 1)
    with pytest.raises(MeasureError, match="signal_bin"):
        sfdr_db(tone(0.5, 13), signal_bin=0)
    with pytest.raises(MeasureError, match="reference_amplitude"):
        tone_db(tone(0.5, 13), 13, 0.0)
    with pytest.raises(MeasureError, match="bin"):
        tone_db(tone(0.5, 13), 13.0, 0.5)


def test_sndr_known_answer():
    # A 0.5 V tone over a 5 mV spur and a 5 mV Nyquist cosine: 0.125 / (12.5e-6 + 25e-6)
    record = tone(0.5, 13) + tone(5e-3, 39) + 5e-3 * np.cos(np.pi * INDEX)
    expected = 10 * math.log10(0.125 / (12.5e-6 + 25e-6))
    print(f"SNDR {sndr_db(record, 13):.4f} dB, expected {expected:.4f} dB")
    assert sndr_db(record, 13) == pytest.approx(expected, abs=1e-6)
    assert sndr_db(tone(1.0, 13) + tone(5e-3, 39), 13) == pytest.approx(20 * math.log10(200), abs=1e-6)


def test_sndr_of_white_noise():
    generator = np.random.default_rng(5)
    record = np.sin(2 * np.pi * 409 * np.arange(4096) / 4096) + generator.normal(0, 1e-3, 4096)
    expected = 10 * math.log10(0.5 / 1e-6)
    assert sndr_db(record, 409) == pytest.approx(expected, abs=0.2)


def test_sndr_refuses_clean_and_empty_records():
    with pytest.raises(MeasureError, match="unbounded"):
        sndr_db(tone(0.5, 13), 13)
    with pytest.raises(MeasureError, match="no signal"):
        sndr_db(np.full(SIZE, 0.3), 14)
