"""Spectrum and SNDR of a coherent record"""

import numpy as np


class MeasurementError(ValueError):
    """The record can't give the figure asked for."""


def band_bins(record, oversampling):
    """Highest FFT bin inside the band fs / (2 OSR)."""
    return record // (2 * oversampling)


def power_spectrum(samples):
    samples = np.asarray(samples, dtype=float)
    spectrum = np.fft.rfft(samples - samples.mean())
    return np.abs(spectrum) ** 2


def sndr(samples, signal_bin, oversampling, record):
    """SNDR in dB of a coherent tone, rectangular window, over bins 1 to the band edge.

    The caller states the record length it expects, and the tone must sit exactly on
    signal_bin, which must hold the largest power in the band. DC (bin 0) is left out; every
    other bin in the band, harmonics included, counts as noise and distortion.
    """
    samples = np.asarray(samples, dtype=float)

    # refuse what can't be measured
    if samples.ndim != 1 or len(samples) != record:
        raise MeasurementError(f"the record holds {samples.size} samples, not the {record} stated")
    if record < 16:
        raise MeasurementError(f"a record of {record} samples is too short for a spectrum")
    if not np.all(np.isfinite(samples)):
        raise MeasurementError("the record holds samples that are not finite")
    edge = band_bins(record, oversampling)
    if not 1 <= signal_bin <= edge:
        raise MeasurementError(f"bin {signal_bin} is outside the band of {edge} bins")

    # split the band into tone and the rest
    power = power_spectrum(samples)
    band = power[1:edge + 1]
    signal = power[signal_bin]
    if signal <= 0:
        raise MeasurementError("the record holds no tone")
    strongest = 1 + int(np.argmax(band))
    if strongest != signal_bin:
        raise MeasurementError(f"bin {strongest}, not the tone's bin {signal_bin}, is the largest in the band")
    noise = band.sum() - signal
    if noise <= 0:
        noise = signal * 1e-30
    return 10 * np.log10(signal / noise)
