"""SNDR measurement against known answers"""

import numpy as np
import pytest

from vernotch import spectrum

RECORD = 4096
TONE_BIN = 11


def tone_with_flat_noise(sndr_db, oversampling, record=RECORD, tone_bin=TONE_BIN, seed=3):
    """A coherent sine plus noise of exactly equal power in every bin, built in the frequency domain.

    A sine of amplitude 1 on a bin has |X|^2 = (N / 2)^2. The band holds N / (2 OSR) bins, one of
    them the tone's, so each other bin gets (N / 2)^2 / 10^(SNDR / 10) / (N / (2 OSR) - 1).
    """
    edge = record // (2 * oversampling)
    per_bin = (record / 2) ** 2 / 10 ** (sndr_db / 10) / (edge - 1)
    phases = np.random.default_rng(seed).uniform(0, 2 * np.pi, record // 2 + 1)
    bins = np.sqrt(per_bin) * np.exp(1j * phases)
    bins[0] = 0
    bins[-1] = 0
    bins[tone_bin] = 0
    n = np.arange(record)
    return np.sin(2 * np.pi * tone_bin * n / record) + np.fft.irfft(bins, record)


@pytest.mark.parametrize("expected", [40.0, 74.0, 90.0])
@pytest.mark.parametrize("oversampling", [16, 32])
def test_synthetic_sine(expected, oversampling):
    measured = spectrum.sndr(tone_with_flat_noise(expected, oversampling), TONE_BIN, oversampling, RECORD)
    print(f"synthetic sine of {expected} dB at OSR {oversampling} measured {measured:.4f} dB")
    assert measured == pytest.approx(expected, abs=0.01)


def test_band_twice_as_wide_costs_3_db():
    """Noise made for OSR 32 and measured at OSR 16 doubles the noise bins."""
    samples = tone_with_flat_noise(60.0, 32)
    wide = spectrum.sndr(samples, TONE_BIN, 16, RECORD)
    print(f"60 dB in the OSR 32 band reads {wide:.3f} dB in the OSR 16 band")
    assert wide == pytest.approx(60.0 - 10 * np.log10((RECORD // 32 - 1) / (RECORD // 64 - 1)), abs=0.01)


def test_harmonic_in_band_counts_as_distortion():
    n = np.arange(RECORD)
    samples = np.sin(2 * np.pi * TONE_BIN * n / RECORD) + 0.001 * np.sin(2 * np.pi * 3 * TONE_BIN * n / RECORD)
    assert spectrum.sndr(samples, TONE_BIN, 32, RECORD) == pytest.approx(60.0, abs=0.01)


def test_record_of_another_length_is_refused():
    samples = tone_with_flat_noise(60.0, 32)
    with pytest.raises(spectrum.MeasurementError, match="not the 4096 stated"):
        spectrum.sndr(samples[:-1], TONE_BIN, 32, RECORD)


def test_truncated_record_is_refused():
    with pytest.raises(spectrum.MeasurementError):
        spectrum.sndr(np.ones(8), 1, 2, 8)


def test_garbled_samples_are_refused():
    samples = tone_with_flat_noise(60.0, 32)
    samples[100] = np.nan
    with pytest.raises(spectrum.MeasurementError, match="not finite"):
        spectrum.sndr(samples, TONE_BIN, 32, RECORD)


def test_tone_outside_band_is_refused():
    with pytest.raises(spectrum.MeasurementError, match="outside the band"):
        spectrum.sndr(tone_with_flat_noise(60.0, 32), 200, 32, RECORD)


def test_tone_that_is_not_the_largest_bin_is_refused():
    """A record whose stated bin is weaker than another in-band bin was measured at the wrong bin."""
    n = np.arange(RECORD)
    samples = 0.1 * np.sin(2 * np.pi * TONE_BIN * n / RECORD) + np.sin(2 * np.pi * 20 * n / RECORD)
    with pytest.raises(spectrum.MeasurementError, match="largest"):
        spectrum.sndr(samples, TONE_BIN, 32, RECORD)
