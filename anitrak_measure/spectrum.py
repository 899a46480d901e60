"""Coherent FFT of held samples and its spurious-free dynamic range."""

import numpy as np

from . import MeasureError


def sfdr(samples, cycles):
    """SFDR in dBc of a record that holds exactly `cycles` periods of one tone, with no window.

    The fundamental must be the largest bin and must sit at bin `cycles`; DC is left out."""
    samples = np.asarray(samples, float)
    count = samples.size
    if count < 8 or not np.all(np.isfinite(samples)):
        raise MeasureError(f"{count} samples, or a sample that is not a number")
    if not 0 < cycles < count / 2 or np.gcd(int(cycles), count) != 1:
        raise MeasureError(f"{cycles} cycles in {count} samples is not coherent with distinct phases")
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    power[0] = 0.0
    peak = int(np.argmax(power))
    if peak != cycles:
        raise MeasureError(f"the largest bin is {peak}, not the tone at bin {cycles}")
    spurs = np.delete(power, [0, cycles])
    spur = spurs.max()
    if spur <= 0:
        return float("inf"), cycles
    worst_bin = int(np.argmax(np.where(np.arange(power.size) == cycles, 0, power)))
    return float(10 * np.log10(power[cycles] / spur)), worst_bin


def amplitude(samples, cycles):
    """Amplitude of the tone at bin `cycles`."""
    samples = np.asarray(samples, float)
    return float(2 * np.abs(np.fft.rfft(samples)[cycles]) / samples.size)
