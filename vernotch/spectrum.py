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


def sndr(samples, signal_bin, oversampling, harmonics_in_band=True):
    """SNDR in dB of a coherent tone, rectangular window, over bins 1 to the band edge.

    The tone must sit exactly on signal_bin: its period must divide the record. DC (bin 0) is
    left out; every other bin in the band, harmonics included, counts as noise and distortion.
    """
    samples = np.asarray(samples, dtype=float)
    record = len(samples)
    if record < 16 or not np.all(np.isfinite(samples)):
        raise MeasurementError(f"a record of {record} finite samples is too short for a spectrum")
    edge = band_bins(record, oversampling)
    if not 1 <= signal_bin <= edge:
        raise MeasurementError(f"bin {signal_bin} is outside the band of {edge} bins")
    power = power_spectrum(samples)
    signal = power[signal_bin]
    noise = power[1:edge + 1].sum() - signal
    if signal <= 0:
        raise MeasurementError("the record holds no tone")
    if noise <= 0:
        noise = signal * 1e-30
    return 10 * np.log10(signal / noise)


def sndr_windowed(samples, signal_bin, oversampling, guard=3):
    """SNDR in dB with a Blackman-Harris window, for records where the tone is not coherent."""
    samples = np.asarray(samples, dtype=float)
    record = len(samples)
    edge = band_bins(record, oversampling)
    window = np.blackman(record) if record < 64 else _blackman_harris(record)
    power = np.abs(np.fft.rfft((samples - samples.mean()) * window)) ** 2
    low, high = max(signal_bin - guard, 1), signal_bin + guard + 1
    signal = power[low:high].sum()
    noise = power[guard + 1:edge + 1].sum() - power[max(low, guard + 1):high].sum()
    if signal <= 0 or noise <= 0:
        raise MeasurementError("the record holds no tone or no noise in the band")
    return 10 * np.log10(signal / noise)


def _blackman_harris(length):
    n = np.arange(length)
    terms = (0.35875, -0.48829, 0.14128, -0.01168)
    return sum(a * np.cos(2 * np.pi * k * n / length) for k, a in enumerate(terms))
