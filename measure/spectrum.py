"""SNDR of a coherently sampled tone."""

import numpy as np


class MeasurementError(ValueError):
    pass


def _checked(samples, minimum):
    x = np.asarray(samples, dtype=float)
    if x.ndim != 1 or len(x) < minimum:
        raise MeasurementError(f"need a 1-D record of at least {minimum} samples, got shape {x.shape}")
    if not np.all(np.isfinite(x)):
        raise MeasurementError("record holds a value that is not finite")
    return x


def sndr_db(samples, tone_bin, band_bins, leakage=3):
    """Signal to noise and distortion in bins 1..band_bins, Hann window.

    The tone occupies tone_bin +- leakage; DC and its leakage are left out."""
    x = _checked(samples, 64)
    n = len(x)
    if not 0 < tone_bin < band_bins <= n // 2:
        raise MeasurementError(f"tone bin {tone_bin} must lie inside the band of {band_bins} bins")
    window = np.hanning(n)
    power = np.abs(np.fft.rfft((x - x.mean()) * window)) ** 2
    low = max(tone_bin - leakage, leakage)
    signal = power[low:tone_bin + leakage + 1].sum()
    band = power[leakage:band_bins + 1].sum()
    noise = band - signal
    if signal <= 0.0 or noise <= 0.0:
        raise MeasurementError("no signal or no noise in the band")
    return 10.0 * np.log10(signal / noise)


def add_noise_db(sndr, signal_rms, noise_rms):
    """SNDR once an uncorrelated noise of the given rms is added to the record's own."""
    if signal_rms <= 0.0 or noise_rms < 0.0:
        raise MeasurementError("signal rms must be positive and noise rms not negative")
    own = signal_rms ** 2 / 10.0 ** (sndr / 10.0)
    return 10.0 * np.log10(signal_rms ** 2 / (own + noise_rms ** 2))
