"""Loop gain by Middlebrook's double injection at one break, and its phase margin."""

import numpy as np

from . import MeasureError


def loop_gain(v_driving, i_through):
    """Loop gain T of a negative feedback loop, positive at low frequency.

    The loop is opened by a voltage source whose positive side faces the sensing side. `v_driving` is the
    voltage on the driving side while that source injects 1 V (AC), and `i_through` is the current through
    the source, from the driving to the sensing side, while a current source injects 1 A (AC) into the
    sensing side. For a differential break use differential voltage and current with 0.5 on each side."""
    b, c = np.asarray(v_driving, complex), np.asarray(i_through, complex)
    if b.shape != c.shape or b.size == 0:
        raise MeasureError("the two injections need the same frequencies")
    with np.errstate(divide="ignore", invalid="ignore"):
        t_voltage = -b / (1 + b)
        t_current = -c / (1 + c)
        gain = (t_voltage * t_current - 1) / (t_voltage + t_current + 2)
    if not np.all(np.isfinite(gain)):
        raise MeasureError("the injections give a loop gain that is not finite")
    return gain


def phase_margin(frequency, gain):
    """(phase margin in degrees, unity-gain frequency in Hz) where |T| first falls through 1."""
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, complex)
    if frequency.size < 2 or frequency.size != gain.size or not np.all(np.isfinite(gain)) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the loop gain needs two or more finite points at rising frequencies")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"|T| is {magnitude[0]:.3g} at the first frequency, so it never falls through unity")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise MeasureError(f"|T| stays above unity up to {frequency[-1]:.4g} Hz")
    start = np.degrees(np.angle(gain[0]))
    if not -135 < start < 45:
        raise MeasureError(f"T starts at {start:.0f} degrees, which is no negative feedback loop")
    k = below[0]
    log_f = np.log10(frequency[k - 1:k + 1])
    log_m = np.log10(magnitude[k - 1:k + 1])
    crossing = np.interp(0.0, log_m[::-1], log_f[::-1])
    phase = np.unwrap(np.angle(gain))
    at = np.interp(crossing, log_f, phase[k - 1:k + 1])
    return float(180.0 + np.degrees(at)), float(10 ** crossing)
