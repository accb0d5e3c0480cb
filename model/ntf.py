"""Noise transfer functions: maximally flat poles and optimised zeros."""

import numpy as np
from scipy.optimize import brentq
from scipy.signal import lfilter


def optimal_zero_frequencies(order):
    """Normalised in-band zero frequencies that minimise the in-band noise power."""
    tables = {
        1: [0.0],
        2: [np.sqrt(1.0 / 3.0)],
        3: [0.0, np.sqrt(3.0 / 5.0)],
        4: [np.sqrt(3.0 / 7.0 + np.sqrt(9.0 / 49.0 - 3.0 / 35.0)),
            np.sqrt(3.0 / 7.0 - np.sqrt(9.0 / 49.0 - 3.0 / 35.0))],
    }
    return tables[order]


def ntf_zeros(order, osr, optimise):
    if not optimise:
        return np.ones(order, dtype=complex)
    zeros = []
    for f in optimal_zero_frequencies(order):
        theta = f * np.pi / osr
        if f == 0.0:
            zeros.append(1.0 + 0j)
        else:
            zeros += [np.exp(1j * theta), np.exp(-1j * theta)]
    return np.array(zeros, dtype=complex)


def _flat_poles(order, x):
    # Butterworth-like alignment of the poles about z = 1
    half = -0.5 * x ** (2.0 / order)
    w = (2.0 * np.arange(1, order + 1) - 1.0) * np.pi / order
    base = 1.0 + half * np.exp(1j * w)
    poles = base - np.sqrt(base * base - 1.0)
    return np.where(np.abs(poles) > 1.0, 1.0 / poles, poles)


class Ntf:
    """NTF(z) = prod(z - zero) / prod(z - pole), so that NTF(infinity) = 1."""

    def __init__(self, zeros, poles):
        self.zeros = np.asarray(zeros, dtype=complex)
        self.poles = np.asarray(poles, dtype=complex)

    def __call__(self, z):
        z = np.asarray(z, dtype=complex)
        num = np.ones_like(z)
        den = np.ones_like(z)
        for q in self.zeros:
            num = num * (z - q)
        for p in self.poles:
            den = den * (z - p)
        return num / den

    def magnitude(self, w):
        return np.abs(self(np.exp(1j * np.asarray(w))))

    def polynomials(self):
        """Numerator and denominator in powers of z^-1, real."""
        return np.real(np.poly(self.zeros)), np.real(np.poly(self.poles))

    def impulse(self, length):
        num, den = self.polynomials()
        return lfilter(num, den, _unit(length))

    def loop_impulse(self, length):
        """Impulse response of the loop filter L = 1/NTF - 1 (from the output back to the quantizer)."""
        num, den = self.polynomials()
        return lfilter(den - num, num, _unit(length))


def _unit(length):
    x = np.zeros(length)
    x[0] = 1.0
    return x


def synthesize(order, osr, obg, optimise_zeros=True):
    """Maximally flat NTF of the given out-of-band gain |NTF(-1)|."""
    zeros = ntf_zeros(order, osr, optimise_zeros)

    def excess(x):
        return abs(Ntf(zeros, _flat_poles(order, x))(-1.0)) - obg

    x = brentq(excess, 1e-12, 1e3)
    return Ntf(zeros, _flat_poles(order, x))
