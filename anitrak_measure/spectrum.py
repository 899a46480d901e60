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


def coherent_cycles(frequency, rate, count):
    """Whole periods of `frequency` in `count` samples at `rate`; fails when the record is not coherent."""
    cycles = frequency * count / rate
    if not np.isfinite(cycles) or abs(cycles - round(cycles)) > 1e-6 * max(1.0, cycles):
        raise MeasureError(f"{frequency:.9g} Hz gives {cycles:.6g} periods in {count} samples at {rate:.9g} S/s, "
                           "not a whole number")
    return int(round(cycles))


def tone(samples, cycles):
    """(amplitude, phase) of the tone at bin `cycles`, as amplitude * cos(2 pi cycles n / count + phase).

    The record must hold a whole number of periods below its Nyquist bin, where amplitude and phase cannot
    be told apart."""
    samples = np.asarray(samples, float)
    count = samples.size
    if count < 8 or not np.all(np.isfinite(samples)):
        raise MeasureError(f"{count} samples, or a sample that is not a number")
    if cycles != int(cycles) or not 0 < cycles < count / 2:
        raise MeasureError(f"{cycles} cycles in {count} samples is not a coherent tone below the Nyquist bin")
    value = 2 * np.fft.rfft(samples)[int(cycles)] / count
    return float(np.abs(value)), float(np.angle(value))


def folded_bin(harmonic, cycles, count):
    """Bin of a harmonic of the tone at bin `cycles`, folded into the first Nyquist zone."""
    index = (harmonic * cycles) % count
    return int(min(index, count - index))


def thd(samples, cycles, harmonics=range(2, 10)):
    """(THD in dBc, {harmonic: dBc}) of a coherent record, each harmonic read at its folded bin.

    Harmonics that fold onto one bin share its power, which is counted once."""
    samples = np.asarray(samples, float)
    count = samples.size
    if np.gcd(int(cycles), count) != 1:
        raise MeasureError(f"{cycles} cycles in {count} samples do not give distinct phases")
    if not tone(samples, cycles)[0] > 0:
        raise MeasureError("the record has no tone at its bin")
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    fundamental = power[int(cycles)]
    levels, bins = {}, set()
    for harmonic in harmonics:
        index = folded_bin(harmonic, cycles, count)
        if index in (0, cycles, count / 2):
            raise MeasureError(f"harmonic {harmonic} folds onto bin {index}")
        levels[harmonic] = 10 * np.log10(max(power[index], 1e-300) / fundamental)
        bins.add(index)
    total = sum(power[index] for index in bins)
    if not total > 0:
        raise MeasureError("the record has no power at any harmonic")
    return float(10 * np.log10(total / fundamental)), levels
