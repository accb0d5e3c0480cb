"""Least-squares fit of a sine of known frequency."""

import numpy as np

from .spectrum import MeasurementError


def fit(times, values, frequency):
    """Amplitude, phase (radians, of a sine) and offset of values against times."""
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
    (a, b, c), *_ = np.linalg.lstsq(basis, y, rcond=None)
    return float(np.hypot(a, b)), float(np.arctan2(b, a)), float(c)
