"""NRZ clock jitter, after Analysis of Clock Jitter in Continuous Time Delta-Sigma
Modulators, sections 3.2 to 3.4. Signals are normalised to a full scale of +-1."""

import numpy as np


def lsb_variance(levels):
    """Quantization noise variance of a quantizer with `levels` levels over +-1."""
    lsb = 2.0 / levels
    return lsb * lsb / 12.0


def _grid(points=200001):
    return np.linspace(0.0, np.pi, points)


def jitter_area(ntf):
    """A_J: area under |(1 - e^-jw) NTF|^2 from 0 to pi (3.5)."""
    w = _grid()
    return np.trapezoid(np.abs((1.0 - np.exp(-1j * w)) * ntf(np.exp(1j * w))) ** 2, w)


def inband_jitter_power(ntf, osr, sigma_t, levels):
    """J, the in-band jitter noise power at idle input (3.4); sigma_t in periods."""
    return sigma_t ** 2 * lsb_variance(levels) / (np.pi * osr) * jitter_area(ntf)


def inband_quantization_power(ntf, osr, levels):
    """Q, the in-band quantization noise power (3.6)."""
    w = np.linspace(0.0, np.pi / osr, 20001)
    return lsb_variance(levels) / np.pi * np.trapezoid(np.abs(ntf(np.exp(1j * w))) ** 2, w)


def jitter_bound(ntf, osr, sigma_t, levels):
    """J_min from the Bode sensitivity integral (3.15)."""
    w = _grid()
    g = np.log(np.abs((1.0 - np.exp(-1j * w)) * ntf(np.exp(1j * w))) + 1e-300)
    above = g >= 0.0
    w1 = w[np.argmax(above)]
    area_below = -np.trapezoid(np.where(above, 0.0, g), w)
    return sigma_t ** 2 * lsb_variance(levels) / (np.pi * osr) * (np.pi - w1) * np.exp(2.0 * area_below / (np.pi - w1))


def error_sequence(y, edge_offsets):
    """e_j(n) = [y(n) - y(n-1)] dT(n)/T for an NRZ DAC (3.1); edge_offsets in periods."""
    y = np.asarray(y, dtype=float)
    dy = np.diff(y, prepend=y[0])
    return dy * np.asarray(edge_offsets, dtype=float)


def inband_rms(sequence, osr):
    """RMS of the part of a sequence that falls in the band 0 to fs/(2 osr)."""
    x = np.asarray(sequence, dtype=float)
    n = len(x)
    spectrum = np.fft.rfft(x)
    edge = int(np.floor(n / (2.0 * osr)))
    power = (np.abs(spectrum[1:edge + 1]) ** 2).sum() * 2.0 / n ** 2
    return np.sqrt(power)


def simulate_dt(ntf, u, levels):
    """Error-feedback modulator with the given NTF: v = u + NTF e, mid-rise quantizer over +-1."""
    num, den = ntf.polynomials()
    order = len(den) - 1
    step = 2.0 / levels
    e_hist = np.zeros(order + 1)
    f_hist = np.zeros(order + 1)
    v = np.zeros(len(u))
    for n in range(len(u)):
        # filtered error (NTF - 1) e, from past errors only
        f = sum((num[k] - den[k]) * e_hist[k] for k in range(1, order + 1)) - sum(den[k] * f_hist[k] for k in range(1, order + 1))
        w = u[n] + f
        q = np.clip(np.floor(w / step) * step + step / 2.0, -1.0 + step / 2.0, 1.0 - step / 2.0)
        e = q - w
        e_hist = np.roll(e_hist, 1)
        e_hist[1] = e
        f_hist = np.roll(f_hist, 1)
        f_hist[1] = f
        v[n] = q
    return v
