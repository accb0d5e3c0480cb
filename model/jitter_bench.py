"""Checks of the model's jitter code, printed as figures for the jitter bench.

The cited case is the fourth-order maximally flat NTF of Table 3.1 in Analysis of
Clock Jitter in Continuous Time Delta-Sigma Modulators (OBG 2.5, OSR 32, 0.001 T,
quantizer of 2^B levels over +-1)."""

import sys

import numpy as np

from . import jitter
from . import ntf as nt

CITED = {2: 89.4e-6, 4: 22.3e-6}
SIGMA_T = 1e-3
OSR = 32
SAMPLES = 2 ** 16
SEED = 20261219


def known_sequence_error_pct():
    """An output that steps by one full scale every period, so sigma_dy = 1 exactly and
    the error's rms must be sigma_t (3.2)."""
    rng = np.random.default_rng(SEED)
    y = 0.5 * (-1.0) ** np.arange(SAMPLES + 1)
    edges = SIGMA_T * rng.standard_normal(SAMPLES + 1)
    error = jitter.error_sequence(y, edges)[1:]
    measured = np.sqrt(np.mean(error ** 2))
    return 100.0 * abs(measured - SIGMA_T) / SIGMA_T


def cited_error_pct(bits):
    ntf = nt.synthesize(4, OSR, 2.5, optimise_zeros=False)
    rms = np.sqrt(jitter.inband_jitter_power(ntf, OSR, SIGMA_T, 2 ** bits))
    return 100.0 * abs(rms - CITED[bits]) / CITED[bits], rms


def main():
    print(f"known_sequence_error_pct = {known_sequence_error_pct():.4f}")
    for bits in (2, 4):
        error, rms = cited_error_pct(bits)
        print(f"computed_{bits}bit_rms = {rms:.4e}")
        print(f"cited_{bits}bit_error_pct = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
