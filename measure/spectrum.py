"""SNDR of a coherently sampled tone."""

import numpy as np

# Hann window: a coherent tone fills its own bin and one each side, and DC (with the
# record's slow drift) fills bins 0 and 1
TONE_HALF_WIDTH = 1
DC_BINS = 2


class MeasurementError(ValueError):
    pass


def _checked(samples, minimum):
    x = np.asarray(samples, dtype=float)
    if x.ndim != 1 or len(x) < minimum:
        raise MeasurementError(f"need a 1-D record of at least {minimum} samples, got shape {x.shape}")
    if not np.all(np.isfinite(x)):
        raise MeasurementError("record holds a value that is not finite")
    return x


def hann(n):
    """Periodic Hann window. The symmetric one (np.hanning) leaks a coherent tone into the
    bins two away at -72 dBc for 1024 samples, which reads as noise next to the tone."""
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(n) / n)


def noise_bins(tone_bin, band_bins):
    """The bins that are counted as noise: every in-band bin clear of DC's and the tone's."""
    tone = range(tone_bin - TONE_HALF_WIDTH, tone_bin + TONE_HALF_WIDTH + 1)
    return np.array([k for k in range(DC_BINS, band_bins + 1) if k not in tone])


def sndr_db(samples, tone_bin, band_bins):
    """Signal to noise and distortion over the band of bins 1..band_bins, Hann window.

    The noise is summed over every bin from DC_BINS to the band edge outside the tone's
    three, then scaled up by the share of the band's bins that DC and the tone cover."""
    x = _checked(samples, 64)
    n = len(x)
    if not DC_BINS + TONE_HALF_WIDTH <= tone_bin <= band_bins - TONE_HALF_WIDTH or band_bins > n // 2:
        raise MeasurementError(f"tone bin {tone_bin} must lie with its neighbours inside bins "
                               f"{DC_BINS} to {band_bins} of a {n}-sample record")
    power = np.abs(np.fft.rfft((x - x.mean()) * hann(n))) ** 2
    signal = power[tone_bin - TONE_HALF_WIDTH:tone_bin + TONE_HALF_WIDTH + 1].sum()
    counted = noise_bins(tone_bin, band_bins)
    noise = power[counted].sum() * band_bins / len(counted)
    if signal <= 0.0 or noise <= 0.0:
        raise MeasurementError("no signal or no noise in the band")
    return 10.0 * np.log10(signal / noise)


def add_noise_db(sndr, signal_rms, noise_rms):
    """SNDR once an uncorrelated noise of the given rms is added to the record's own."""
    if signal_rms <= 0.0 or noise_rms < 0.0:
        raise MeasurementError("signal rms must be positive and noise rms not negative")
    own = signal_rms ** 2 / 10.0 ** (sndr / 10.0)
    return 10.0 * np.log10(signal_rms ** 2 / (own + noise_rms ** 2))
