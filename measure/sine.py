"""Least-squares fit of a sine of known frequency."""

import numpy as np

from .spectrum import MeasurementError


def fit(times, values, frequency, window=False):
    """Amplitude, phase (radians, of a sine) and offset of values against times.

    With window=True each point is weighted by a Hann window over the record's span. A
    modulator's output carries shaped noise that rises with frequency; through the flat
    weighting of a short record it leaks into the fitted amplitude (about 0.8 % rms over one
    period of a second-order 3-bit loop), and the window's falling sidelobes keep it out."""
    t = np.asarray(times, dtype=float)
    y = np.asarray(values, dtype=float)
    if t.shape != y.shape or t.ndim != 1 or len(t) < 4:
        raise MeasurementError("times and values must be 1-D records of equal length, at least 4")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise MeasurementError("record holds a value that is not finite")
    if frequency <= 0.0:
        raise MeasurementError("frequency must be positive")
    w = 2.0 * np.pi * frequency
    basis = np.column_stack([np.sin(w * t), np.cos(w * t), np.ones_like(t)])
    if window:
        span = t[-1] - t[0]
        if span <= 0.0 or np.any(np.diff(t) <= 0.0):
            raise MeasurementError("a windowed fit needs times that rise")
        # Hann weights, with the record's ends half a point inside the window's zeros
        edge = 0.5 * span / (len(t) - 1)
        root = np.sin(np.pi * (t - t[0] + edge) / (span + 2 * edge))
        basis, y = basis * root[:, None], y * root
    (a, b, c), *_ = np.linalg.lstsq(basis, y, rcond=None)
    return float(np.hypot(a, b)), float(np.arctan2(b, a)), float(c)
