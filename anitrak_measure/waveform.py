"""Reading ngspice wrdata files and picking values off waveforms."""

import math
from pathlib import Path

import numpy as np

from . import MeasureError


def read_wrdata(path, names, min_rows=2):
    """Columns of a wrdata file, which repeats the scale before every vector, as {name: array} plus 'x'."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: not a table of numbers ({error})") from None
    if data.shape[0] < min_rows or data.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: {data.shape[1]} columns and {data.shape[0]} rows, expected {2 * len(names)} columns and {min_rows} or more rows")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds a value that is not a number")
    scale = data[:, 0]
    for column in range(2, data.shape[1], 2):
        if not np.array_equal(data[:, column], scale):
            raise MeasureError(f"{path}: the vectors do not share one scale")
    if np.any(np.diff(scale) < 0):
        raise MeasureError(f"{path}: the scale is not monotonic")
    columns = {"x": scale}
    columns.update({name: data[:, 2 * index + 1] for index, name in enumerate(names)})
    return columns


def crossings(t, v, level, rising=True):
    """Times at which v crosses level in the given direction, interpolated linearly."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    above = v > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def value_at(t, v, times):
    """v at each of the times, which must lie inside the record."""
    t, times = np.asarray(t, float), np.atleast_1d(np.asarray(times, float))
    if times.size == 0:
        raise MeasureError("no time to sample at")
    if times.min() < t[0] or times.max() > t[-1]:
        raise MeasureError(f"a sample time ({times.min():.4g} to {times.max():.4g} s) lies outside the record ({t[0]:.4g} to {t[-1]:.4g} s)")
    return np.interp(times, t, np.asarray(v, float))


def worst(values, key=abs):
    """The value with the largest key, first one on a tie. Used for errors, where larger is worse."""
    values = list(values)
    if not values or any(not math.isfinite(value) for value in values):
        raise MeasureError(f"cannot pick the worst of {values}")
    return max(values, key=key)


def least(values):
    """The smallest value, as for phase margins, where smaller is worse."""
    values = list(values)
    if not values or any(not math.isfinite(value) for value in values):
        raise MeasureError(f"cannot pick the least of {values}")
    return min(values)


def check_operating_point(log):
    """Fail when ngspice fell back to a transient operating point, which can leave a latch or a loop at a rail."""
    log = Path(log)
    if not log.is_file():
        raise MeasureError(f"{log}: no such file")
    text = log.read_text(errors="replace")
    if "Transient op" in text:
        raise MeasureError(f"{log}: an operating point did not converge and was taken from a transient run")
