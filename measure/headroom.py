"""Saturation margins (|vds| - |vdsat|) read from an operating-point sweep."""

import math

from .spectrum import MeasurementError


def read_margins(lines):
    """Lines `point SWING` start a sweep point; lines `DEVICE VDS VDSAT` follow it.

    Returns {device: [(swing, margin), ...]} with margins in volts."""
    margins = {}
    swing = None
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "point":
            if len(fields) != 2:
                raise MeasurementError(f"unparsed line {line!r}")
            swing = float(fields[1])
            continue
        if swing is None or len(fields) != 3:
            raise MeasurementError(f"unparsed line {line!r}")
        vds, vdsat = float(fields[1]), float(fields[2])
        if not (math.isfinite(vds) and math.isfinite(vdsat)):
            raise MeasurementError(f"no value in {line!r}")
        margins.setdefault(fields[0], []).append((swing, abs(vds) - abs(vdsat)))
    if not margins:
        raise MeasurementError("no device read")
    counts = {len(points) for points in margins.values()}
    if len(counts) != 1:
        raise MeasurementError("devices were read at different numbers of points")
    return margins


def worst(margins, prefix=""):
    """Smallest margin over the devices whose names start with prefix: (margin, device, swing)."""
    found = [(margin, device, swing) for device, points in margins.items() if device.startswith(prefix)
             for swing, margin in points]
    if not found:
        raise MeasurementError(f"no device named {prefix}*")
    return min(found)
