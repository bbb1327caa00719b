"""Windowed spectrum and in-band SNDR of a modulator output."""

import numpy as np


class SpectrumError(ValueError):
    pass


# four-term Blackman-Harris: sidelobes at -92 dB, main lobe four bins wide each side
_BH = (0.35875, 0.48829, 0.14128, 0.01168)
SIGNAL_SPAN = 4
DC_SPAN = 4


def blackman_harris(n):
    k = np.arange(n)
    phase = 2 * np.pi * k / n
    return _BH[0] - _BH[1] * np.cos(phase) + _BH[2] * np.cos(2 * phase) - _BH[3] * np.cos(3 * phase)


def power_spectrum(samples):
    """One-sided power spectrum of a Blackman-Harris windowed record, scaled so
    that the bins of a sine of amplitude A sum to A**2 / 2."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 64:
        raise SpectrumError("need a record of at least 64 samples")
    if not np.all(np.isfinite(samples)):
        raise SpectrumError("record is not finite")
    window = blackman_harris(samples.size)
    spectrum = np.fft.rfft(samples * window)
    power = np.abs(spectrum) ** 2 * 2 / (samples.size * np.sum(window ** 2))
    power[0] /= 2
    return power


def sndr(samples, sample_rate, band, signal_hz=None):
    """SNDR in dB of a record within 0..band, with the signal at signal_hz or
    at the largest in-band bin when it is not given."""
    if band <= 0 or band > sample_rate / 2:
        raise SpectrumError("band must lie between 0 and half the sample rate")
    power = power_spectrum(samples)
    n = len(samples)
    bin_hz = sample_rate / n
    top = int(np.floor(band / bin_hz))
    if top <= DC_SPAN + 2 * SIGNAL_SPAN:
        raise SpectrumError("record too short for the band")
    if signal_hz is None:
        peak = DC_SPAN + 1 + int(np.argmax(power[DC_SPAN + 1:top + 1]))
    else:
        peak = int(round(signal_hz / bin_hz))
        if peak <= DC_SPAN + SIGNAL_SPAN or peak > top:
            raise SpectrumError("signal lies outside the band")
    low, high = max(peak - SIGNAL_SPAN, DC_SPAN + 1), peak + SIGNAL_SPAN
    signal = power[low:high + 1].sum()
    in_band = power[DC_SPAN + 1:top + 1].sum()
    noise = in_band - signal
    if signal <= 0 or noise <= 0:
        raise SpectrumError("signal or noise power is zero")
    return 10 * np.log10(signal / noise)


def power_mean_db(values):
    """SNDR of the mean noise and distortion power over several records of one signal, in dB."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 1 or not np.all(np.isfinite(values)):
        raise SpectrumError("need one or more finite SNDR values")
    return float(-10 * np.log10(np.mean(10 ** (-values / 10))))
