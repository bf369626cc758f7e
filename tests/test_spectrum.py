"""SNDR measurement against known answers"""

import numpy as np
import pytest

from vernotch import spectrum

RECORD = 4096


def tone_with_noise(sndr_db, bin_number=11, seed=3):
    """A coherent sine plus white noise whose in-band share sets an exact SNDR."""
    generator = np.random.default_rng(seed)
    n = np.arange(RECORD)
    signal = np.sin(2 * np.pi * bin_number * n / RECORD)
    noise = generator.standard_normal(RECORD)
    edge = spectrum.band_bins(RECORD, 32)
    power = spectrum.power_spectrum(noise)
    in_band = power[1:edge + 1].sum() - power[bin_number]
    target = spectrum.power_spectrum(signal)[bin_number] / 10 ** (sndr_db / 10)
    return signal + noise * np.sqrt(target / in_band)


@pytest.mark.parametrize("expected", [40.0, 74.0, 90.0])
def test_synthetic_sine(expected):
    measured = spectrum.sndr(tone_with_noise(expected), 11, 32)
    print(f"synthetic sine of {expected} dB measured {measured:.4f} dB")
    assert measured == pytest.approx(expected, abs=0.01)


def test_band_edge_counts():
    """Halving the OSR doubles the band, so white noise costs 3 dB."""
    samples = tone_with_noise(60.0)
    assert spectrum.sndr(samples, 11, 16) == pytest.approx(spectrum.sndr(samples, 11, 32) - 3.0, abs=1.0)


def test_harmonic_in_band_counts_as_distortion():
    n = np.arange(RECORD)
    samples = np.sin(2 * np.pi * 11 * n / RECORD) + 0.001 * np.sin(2 * np.pi * 33 * n / RECORD)
    assert spectrum.sndr(samples, 11, 32) == pytest.approx(60.0, abs=0.01)


def test_truncated_record_is_refused():
    with pytest.raises(spectrum.MeasurementError):
        spectrum.sndr(np.ones(8), 1, 2)


def test_garbled_samples_are_refused():
    samples = tone_with_noise(60.0)
    samples[100] = np.nan
    with pytest.raises(spectrum.MeasurementError):
        spectrum.sndr(samples, 11, 32)


def test_tone_outside_band_is_refused():
    with pytest.raises(spectrum.MeasurementError):
        spectrum.sndr(tone_with_noise(60.0), 200, 32)
