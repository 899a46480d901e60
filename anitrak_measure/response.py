"""Track-mode frequency response: small-signal bandwidth from an AC run, full-power bandwidth from tones."""

import numpy as np

from . import MeasureError, spectrum

# half power, so that one pole gives its own frequency
DROP_DB = 20 * np.log10(np.sqrt(0.5))
# the first two points must agree this closely for the first to count as the low-frequency value
FLAT_DB = 0.1


def _first_drop(frequency, level_db, reference_db, what):
    """The first frequency at which level_db falls DROP_DB under reference_db, interpolated on log f."""
    below = np.nonzero(level_db - reference_db <= DROP_DB)[0]
    if below.size == 0:
        raise MeasureError(f"the {what} does not fall 3 dB by {frequency[-1]:.4g} Hz")
    index = below[0]
    if index == 0:
        raise MeasureError(f"the {what} is already 3 dB down at its first frequency")
    span = (reference_db + DROP_DB - level_db[index - 1]) / (level_db[index] - level_db[index - 1])
    log_f = np.log(frequency[index - 1]) + span * (np.log(frequency[index]) - np.log(frequency[index - 1]))
    return float(np.exp(log_f))


def bandwidth(frequency, response):
    """(-3 dB frequency, low-frequency gain in dB, peaking in dB) of a complex response whose first point
    lies well inside the band."""
    frequency, response = np.asarray(frequency, float), np.asarray(response, complex)
    if frequency.size < 3 or frequency.size != response.size or np.any(np.diff(frequency) <= 0) \
            or frequency[0] <= 0:
        raise MeasureError("the response needs three or more points at rising positive frequencies")
    if not np.all(np.isfinite(response)) or np.any(response == 0):
        raise MeasureError("the response has a zero or a value that is not a number")
    level = 20 * np.log10(np.abs(response))
    if abs(level[1] - level[0]) > FLAT_DB:
        raise MeasureError(f"the response moves {level[1] - level[0]:.3g} dB between its first two points, so it "
                           "does not start inside the band")
    edge = _first_drop(frequency, level, level[0], "response")
    peaking = max(float(level[frequency <= edge].max() - level[0]), 0.0)
    return edge, float(level[0]), peaking


def delay_at(frequency, response, point):
    """Phase delay of a response at a frequency well inside its band, where it equals the group delay."""
    frequency, response = np.asarray(frequency, float), np.asarray(response, complex)
    if not frequency[0] <= point <= frequency[-1]:
        raise MeasureError(f"{point:.4g} Hz lies outside the response")
    phase = np.interp(point, frequency, np.unwrap(np.angle(response)))
    return float(-phase / (2 * np.pi * point))


def track_amplitude(t, v, frequency, periods, points_per_period=64):
    """Amplitude of a tone in a continuous waveform over its last `periods` whole periods, read on a
    uniform grid so that the record is coherent."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    count = periods * points_per_period
    start = t[-1] - periods / frequency
    if start < t[0]:
        raise MeasureError(f"the record is shorter than {periods} periods of {frequency:.4g} Hz")
    grid = start + np.arange(count) / (points_per_period * frequency)
    samples = np.interp(grid, t, v)
    return spectrum.tone(samples, periods)[0]


def full_power_bandwidth(frequencies, amplitudes):
    """The input frequency at which the output amplitude falls 3 dB under its value at the first (lowest)
    frequency, interpolated on log f."""
    frequencies, amplitudes = np.asarray(frequencies, float), np.asarray(amplitudes, float)
    if frequencies.size < 3 or frequencies.size != amplitudes.size or np.any(np.diff(frequencies) <= 0):
        raise MeasureError("full-power bandwidth needs three or more tones in rising order")
    if not np.all(np.isfinite(amplitudes)) or np.any(amplitudes <= 0):
        raise MeasureError("every tone needs a positive amplitude")
    level = 20 * np.log10(amplitudes)
    return _first_drop(frequencies, level, level[0], "output amplitude")
