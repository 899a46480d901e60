"""Hold-mode feedthrough: the output's tone against the input's over whole periods of a long hold."""

import numpy as np

from . import MeasureError, waveform

# The output is left this long after a hold starts (sampling edge and the tone's start) before the fit.
SETTLE_AFTER = 120e-9


def tone_db(t, out, vin, frequency):
    """Output fundamental over input fundamental in dB. The fit carries an offset and a ramp, so droop in the
    hold does not leak into the tone."""
    t, out, vin = (np.asarray(a, float) for a in (t, out, vin))
    if t.size < 20:
        raise MeasureError("too few points in the fitted stretch")
    phase = 2 * np.pi * frequency * t
    span = t - t.mean()
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(t), span])
    out_fit, *_ = np.linalg.lstsq(basis, out, rcond=None)
    in_fit, *_ = np.linalg.lstsq(basis, vin, rcond=None)
    in_amplitude = np.hypot(*in_fit[:2])
    if not in_amplitude > 1e-3:
        raise MeasureError("the input has no tone in the long hold")
    return float(20 * np.log10(np.hypot(*out_fit[:2]) / in_amplitude))


def long_holds(t, freeze, vdd):
    """(start, end) of each stretch with freeze high; a hold still open at the end runs to the record's end."""
    starts = waveform.crossings(t, freeze, vdd / 2, rising=True)
    ends = waveform.crossings(t, freeze, vdd / 2, rising=False)
    holds = []
    for start in starts:
        later = ends[ends > start]
        holds.append((start, later[0] if later.size else t[-1]))
    return holds


def feedthrough(t, freeze, vin, out, vdd, frequencies):
    """Feedthrough in dB of each long hold, in order, each over the whole periods of its tone that fit."""
    holds = long_holds(t, freeze, vdd)
    if len(holds) != len(frequencies):
        raise MeasureError(f"{len(holds)} long holds for {len(frequencies)} tones")
    figures = []
    for (start, end), frequency in zip(holds, frequencies):
        first = start + SETTLE_AFTER
        periods = int(np.floor((end - first) * frequency))
        if periods < 2:
            raise MeasureError(f"the hold at {start * 1e9:.0f} ns holds {periods} periods of {frequency / 1e6:g} MHz")
        window = (t >= first) & (t <= first + periods / frequency)
        figures.append(tone_db(t[window], out[window], vin[window], frequency))
    return figures
