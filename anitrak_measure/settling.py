"""Settling time of a step response."""

import numpy as np

from . import MeasureError


def settling_time(t, v, start, final, band):
    """Time from `start` until v stays within `band` of `final` for the rest of the record."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if band <= 0:
        raise MeasureError(f"the error band {band} must be positive")
    if t.size < 2 or start < t[0] or start >= t[-1]:
        raise MeasureError(f"the start {start:.4g} s lies outside the record")
    after = t >= start
    outside = np.abs(v[after] - final) > band
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    times, values = t[after], v[after]
    if last == outside.size - 1:
        raise MeasureError("the waveform is still outside the band at the end of the record")
    # the crossing back into the band, interpolated
    edge = final + band * np.sign(values[last] - final)
    fraction = (edge - values[last]) / (values[last + 1] - values[last])
    return float(times[last] + fraction * (times[last + 1] - times[last]) - start)
