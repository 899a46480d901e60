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


def peak_error(t, v, final, t_from, t_to):
    """Signed largest error against `final` between t_from and t_to."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.size < 2 or t_from < t[0] or t_to > t[-1] or t_to <= t_from:
        raise MeasureError(f"the window {t_from:.4g} to {t_to:.4g} s lies outside the record")
    window = (t >= t_from) & (t <= t_to)
    if window.sum() < 2:
        raise MeasureError("fewer than two points in the window")
    error = v[window] - final
    return float(error[np.argmax(np.abs(error))])
