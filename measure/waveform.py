"""Peaks and runs of a record."""

import numpy as np

from .spectrum import MeasurementError


def peak_share(values, span):
    """Largest |value| as a percentage of span (for a ladder of +-span)."""
    x = np.asarray(values, dtype=float)
    if x.ndim != 1 or len(x) == 0 or not np.all(np.isfinite(x)):
        raise MeasurementError("need a non-empty finite 1-D record")
    if span <= 0.0:
        raise MeasurementError("span must be positive")
    return 100.0 * float(np.max(np.abs(x))) / span


def longest_run(codes, full_scale):
    """Longest run of consecutive codes equal to the lowest (0) or highest (full_scale) code."""
    c = np.asarray(codes)
    if c.ndim != 1 or len(c) == 0:
        raise MeasurementError("need a non-empty 1-D record of codes")
    if np.any((c < 0) | (c > full_scale)) or not np.all(np.equal(np.mod(c, 1), 0)):
        raise MeasurementError(f"codes must be whole numbers from 0 to {full_scale}")
    best = run = 0
    previous = None
    for code in c:
        if code in (0, full_scale) and code == previous:
            run += 1
        elif code in (0, full_scale):
            run = 1
        else:
            run = 0
        best = max(best, run)
        previous = code
    return best


def average_between(times, values, start, stop):
    """Time average of a piecewise-linear record between start and stop."""
    t = np.asarray(times, dtype=float)
    y = np.asarray(values, dtype=float)
    if t.shape != y.shape or t.ndim != 1 or len(t) < 2:
        raise MeasurementError("times and values must be 1-D records of equal length")
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasurementError(f"window {start}..{stop} lies outside the record {t[0]}..{t[-1]}")
    grid = np.linspace(start, stop, 20001)
    return float(np.trapezoid(np.interp(grid, t, y), grid) / (stop - start))
