"""Noise integration and the sampled kT/C of the hold capacitors."""

import numpy as np
from scipy.integrate import trapezoid

from . import MeasureError

BOLTZMANN = 1.380649e-23


def integrated_rms(frequency, density, f_max):
    """RMS of a noise density (V/rtHz) integrated from its first frequency up to f_max."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.size < 2 or frequency.size != density.size:
        raise MeasureError("the noise spectrum needs two or more points of frequency and density")
    if not np.all(np.isfinite(density)) or np.any(density < 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the noise spectrum has a negative or missing density, or frequencies out of order")
    if frequency[-1] < f_max * (1 - 1e-9):
        raise MeasureError(f"the spectrum ends at {frequency[-1]:.4g} Hz, short of {f_max:.4g} Hz")
    inside = frequency < f_max * (1 - 1e-9)
    frequency_in = np.append(frequency[inside], f_max)
    density_in = np.append(density[inside], np.interp(f_max, frequency, density))
    return float(np.sqrt(trapezoid(density_in ** 2, frequency_in)))


def density_at(frequency, density, f_point):
    """Noise density at f_point, interpolated on a log frequency axis."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.size < 2 or frequency.size != density.size or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the noise spectrum needs two or more points in frequency order")
    if not frequency[0] <= f_point <= frequency[-1]:
        raise MeasureError(f"{f_point:.4g} Hz lies outside the spectrum")
    return float(np.interp(np.log(f_point), np.log(frequency), density))


def ktc_differential(capacitance, celsius):
    """RMS differential noise that two hold capacitors of `capacitance` sample, sqrt(2kT/C)."""
    if not capacitance > 0:
        raise MeasureError(f"hold capacitance {capacitance} must be positive")
    kelvin = celsius + 273.15
    if not kelvin > 0:
        raise MeasureError(f"temperature {celsius} C is not a temperature above absolute zero")
    return float(np.sqrt(2 * BOLTZMANN * kelvin / capacitance))


def total(*rms_values):
    """Uncorrelated contributions added in power."""
    return float(np.sqrt(sum(value ** 2 for value in rms_values)))
