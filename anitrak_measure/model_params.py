"""Parameters of the real-number model from the block simulations of the model bench."""

import numpy as np
from scipy.optimize import least_squares

from . import MeasureError, waveform

# Timeline of benches/model/hold.sp, in seconds: two long holds, each flat for a while and then swept by a
# full-scale tone (4.84375 MHz, then 9.84375 MHz), which give droop and the feedthrough figures, levels,
# a ramp, and a set of ramps away from the held value in normal holds, which gives the hold error.
LONG_HOLDS = (
    {"flat": (290e-9, 370e-9), "tone": (380e-9, 787e-9), "frequency": 4.84375e6},
    {"flat": (1540e-9, 1570e-9), "tone": (1580e-9, 1980e-9), "frequency": 9.84375e6},
)
RAMP_SET = (2110e-9, 3810e-9)
ZERO_EDGES = (125e-9, 175e-9, 225e-9)
LEVEL_EDGES = (1075e-9, 1125e-9, 1225e-9, 1275e-9)
RAMP_EDGES = (1325e-9, 1375e-9)
# where the track value is read before a sampling edge, the held value after it, and the held value
# that the next stage takes before the track edge
TRACK_READ = 0.5e-9
HELD_READ = 3e-9
READ_BEFORE_TRACK = 1e-9


def static_transfer(vin, vout):
    """gain, offset and the relative second- and third-order terms of a DC sweep in track."""
    vin, vout = np.asarray(vin, float), np.asarray(vout, float)
    if vin.size < 8 or np.ptp(vin) < 0.5:
        raise MeasureError("the DC sweep needs at least 8 points over 0.5 V")
    c3, c2, c1, c0 = np.polyfit(vin, vout, 3)
    if not c1 > 0:
        raise MeasureError(f"the DC sweep has a gain of {c1:.4g}")
    return {"gain": c1, "offset_v": c0, "a2_per_v": c2 / c1, "a3_per_v2": c3 / c1}


def slew_rate(t, out, start, window=0.5e-9):
    """Largest rate of change after start, averaged over window, in V/ns."""
    t, out = np.asarray(t, float), np.asarray(out, float)
    grid = np.arange(start, t[-1] - window, window / 10)
    if grid.size < 10:
        raise MeasureError("too little of the step after its start")
    rate = (np.interp(grid + window, t, out) - np.interp(grid, t, out)) / window
    return float(np.max(np.abs(rate))) * 1e-9


def falling_edges(t, clk, vdd):
    edges = waveform.crossings(t, clk, vdd / 2, rising=False)
    if edges.size == 0:
        raise MeasureError("the clock has no sampling edge")
    return edges


def nearest_edges(edges, nominal, tolerance=2e-9):
    """The measured edge next to each nominal time; an edge missing there is an error."""
    found = []
    for time in nominal:
        index = int(np.argmin(np.abs(edges - time)))
        if abs(edges[index] - time) > tolerance:
            raise MeasureError(f"no sampling edge within {tolerance * 1e9:.0f} ns of {time * 1e9:.1f} ns")
        found.append(edges[index])
    return np.array(found)


def pedestal(track, held):
    """p0 and p1 of held - track = p0 + p1 * track, over several input levels."""
    track, held = np.asarray(track, float), np.asarray(held, float)
    if track.size < 3 or np.ptp(track) < 0.2:
        raise MeasureError("the pedestal needs three samples over 0.2 V")
    p1, p0 = np.polyfit(track, held - track, 1)
    return {"pedestal_v": p0, "pedestal_gain": p1}


def ramp_lag(t, vin, out, times, gain, offset):
    """Time by which the track output lags a ramp input, in ns (the first-order loop's tau)."""
    slope = np.gradient(vin, t)
    lag = (offset + gain * waveform.value_at(t, vin, times) - waveform.value_at(t, out, times)) \
        / (gain * waveform.value_at(t, slope, times))
    if np.any(~np.isfinite(lag)) or np.any(lag <= 0):
        raise MeasureError(f"the ramp gave a lag of {lag} s")
    return float(np.mean(lag)) * 1e9


def softplus(x):
    return np.where(x > 30, x, np.log1p(np.exp(np.minimum(x, 30))))


def hold_error(difference, slope_v_per_ns, feedthrough, feedthrough_ns, knee, width, gain, gain_ns):
    """The model's hold-mode error, as in anitrak_model.sv: feedthrough of the input and of its slope,
    and beyond the knee the excess over G_mfb's tail and its rate of change."""
    x = (np.abs(difference) - knee) / width
    beyond = width * softplus(x)
    onset = 1.0 / (1.0 + np.exp(-np.clip(x, -50, 50)))
    return (feedthrough * difference + feedthrough_ns * slope_v_per_ns
            - np.sign(difference) * gain * beyond - gain_ns * onset * slope_v_per_ns)


HOLD_NAMES = ("feedthrough", "feedthrough_ns", "clip_knee_v", "clip_width_v", "clip_gain", "clip_gain_ns")
# knee, width, gain and rate gain of a clip that is off
CLIP_OFF = (1.0, 0.02, 0.0, 0.0)
CLIP_GAIN_NEEDED = 0.1


def fit_hold_error(sweep, ramps):
    """Least-squares fit of hold_error to two kinds of hold, with equal total weight.
    sweep: long holds, arrays difference, slope and error (against the held value).
    ramps: normal holds, arrays difference and slope just after sampling (_start) and at the read,
    and the change of the output between the two."""
    difference, slope, error = (np.asarray(sweep[k], float) for k in ("difference", "slope", "error"))
    ramp = {k: np.asarray(v, float) for k, v in ramps.items()}
    if difference.size < 20 or ramp["difference"].size < 10:
        raise MeasureError("the hold fit needs 20 points of long hold and 10 ramps")
    # The 0.5 V tones arrive at the pins a little short of it at the low-resistance corners (0.495 V at
    # ff_hot), through the 50 ohm sources.
    for name, values in (("long holds", difference), ("ramps", ramp["difference"])):
        if np.max(values) < 0.45 or np.min(values) > -0.45:
            raise MeasureError(f"the {name} must reach 0.45 V each way from the held value")
    if np.max(slope) <= 0 or np.min(slope) >= 0:
        raise MeasureError("the long holds must run both ways")
    weight = np.sqrt(difference.size / ramp["difference"].size)

    def residual(p):
        long_holds = hold_error(difference, slope, *p) - error
        changes = (hold_error(ramp["difference"], ramp["slope"], *p)
                   - hold_error(ramp["difference_start"], ramp["slope_start"], *p) - ramp["change"])
        return np.concatenate([long_holds, weight * changes]) * 1e3

    start = [0.0, 0.0, 0.3, 0.02, 0.01, 0.0]
    bounds = ([-0.1, -1.0, 0.0, 1e-3, 0.0, -1.0], [0.1, 1.0, 1.0, 0.3, 1.0, 1.0])
    result = least_squares(residual, start, bounds=bounds)
    if not result.success or not np.all(np.isfinite(result.x)):
        raise MeasureError(f"the hold-error fit failed: {result.message}")
    best = result.x

    # With S tied in hold, G_mfb no longer runs out of current, and the clip terms then take up the
    # small misfit that is left with a knee at zero, which is a step at zero difference. Unless they
    # take off at least CLIP_GAIN_NEEDED of the misfit, the clip is set off with its knee beyond full
    # scale.
    plain = least_squares(lambda p: residual([p[0], p[1], *CLIP_OFF]), start[:2],
                          bounds=(bounds[0][:2], bounds[1][:2]))
    if not plain.success or not np.all(np.isfinite(plain.x)):
        raise MeasureError(f"the feedthrough-only hold fit failed: {plain.message}")
    clipped_rms = np.sqrt(np.mean(residual(best) ** 2))
    plain_rms = np.sqrt(np.mean(residual([*plain.x, *CLIP_OFF]) ** 2))
    if clipped_rms > (1 - CLIP_GAIN_NEEDED) * plain_rms:
        best = np.array([*plain.x, *CLIP_OFF])
    fit = dict(zip(HOLD_NAMES, (float(v) for v in best)))
    misfit = residual(best) * 1e-3
    fit["hold_fit_rms_v"] = float(np.sqrt(np.mean(misfit[:difference.size] ** 2)))
    fit["ramp_fit_rms_v"] = float(np.sqrt(np.mean((misfit[difference.size:] / weight) ** 2)))
    return fit


def tone_ratio_db(t, out, vin, frequency):
    """Ratio of the fundamentals of out and vin over a stretch of whole periods, in dB."""
    basis = np.column_stack([np.sin(2 * np.pi * frequency * t), np.cos(2 * np.pi * frequency * t),
                             np.ones_like(t)])
    out_fit, *_ = np.linalg.lstsq(basis, out, rcond=None)
    in_fit, *_ = np.linalg.lstsq(basis, vin, rcond=None)
    in_amplitude = np.hypot(*in_fit[:2])
    if not in_amplitude > 0:
        raise MeasureError("the input has no tone in the long hold")
    return float(20 * np.log10(np.hypot(*out_fit[:2]) / in_amplitude))


def hold_deck(t, clk, vin, out, vdd, gain, offset, tau_per_v2=0.0):
    """Every parameter that benches/model/hold.sp gives (see the timeline above). tau_per_v2 from the
    step deck refers the ramp's lag to zero level."""
    t, clk, vin, out = (np.asarray(a, float) for a in (t, clk, vin, out))
    edges = falling_edges(t, clk, vdd)
    params = {}

    # Pedestal at three levels, as the next stage reads it. Part of it comes after the first few ns of
    # hold, and that part is taken off the ramps' changes below.
    rises = waveform.crossings(t, clk, vdd / 2, rising=True)
    level_edges = nearest_edges(edges, ZERO_EDGES + LEVEL_EDGES)
    track = waveform.value_at(t, out, level_edges - TRACK_READ)
    early = pedestal(track, waveform.value_at(t, out, level_edges + HELD_READ))
    level_reads = np.array([rises[rises > edge][0] for edge in level_edges]) - READ_BEFORE_TRACK
    params.update(pedestal(track, waveform.value_at(t, out, level_reads)))

    # ramp lag and aperture
    ramp_edges = nearest_edges(edges, RAMP_EDGES)
    lag_ns = ramp_lag(t, vin, out, ramp_edges - TRACK_READ, gain, offset)
    ramp_level = waveform.value_at(t, out, ramp_edges - TRACK_READ)
    params["tau_ns"] = lag_ns - tau_per_v2 * float(np.mean(ramp_level**2))

    # Droop and feedthrough figures in the long holds, and the input moving away from the held value
    # for the fit. On its way back from beyond the knee, A recovers from saturation with a memory that
    # the model leaves out, so that part is not fitted.
    sweep = {"difference": [], "slope": [], "error": []}
    slope = np.gradient(vin, t) * 1e-9
    for hold in LONG_HOLDS:
        flat = (t >= hold["flat"][0]) & (t <= hold["flat"][1])
        tone = (t >= hold["tone"][0]) & (t <= hold["tone"][1])
        if flat.sum() < 10 or tone.sum() < 100:
            raise MeasureError("a long hold is missing from the run")
        droop, level = np.polyfit(t[flat] * 1e9, out[flat], 1)
        held_value = level + droop * t[tone] * 1e9
        name = f"feedthrough_{hold['frequency'] / 1e6:.2f}".replace(".", "m").rstrip("0")
        params[name + "_db"] = tone_ratio_db(t[tone], out[tone] - held_value, vin[tone], hold["frequency"])
        if hold is LONG_HOLDS[0]:
            params["droop_v_per_ns"] = float(droop)
        difference = vin[tone] - held_value
        away = difference * slope[tone] > 0
        sweep["difference"].append(difference[away])
        sweep["slope"].append(slope[tone][away])
        sweep["error"].append((out[tone] - held_value)[away])
    sweep = {name: np.concatenate(values) for name, values in sweep.items()}

    # Ramps in normal holds, as the next stage reads them: the change of the output from just after
    # the sampling edge to 1 ns before the track edge, less the late part of the pedestal.
    sweep_edges = edges[(edges > RAMP_SET[0]) & (edges < RAMP_SET[1])]
    if sweep_edges.size < 20 or rises[-1] < sweep_edges[-1]:
        raise MeasureError(f"{sweep_edges.size} complete holds in the ramp set, 20 or more needed")
    reads = np.array([rises[rises > edge][0] for edge in sweep_edges]) - READ_BEFORE_TRACK
    starts = sweep_edges + HELD_READ
    held_start = waveform.value_at(t, out, starts)
    ramps = {
        "difference_start": waveform.value_at(t, vin, starts) - held_start,
        "slope_start": waveform.value_at(t, slope, starts),
        "difference": waveform.value_at(t, vin, reads) - held_start,
        "slope": waveform.value_at(t, slope, reads),
        "change": waveform.value_at(t, out, reads) - held_start
        - (params["pedestal_v"] - early["pedestal_v"])
        - (params["pedestal_gain"] - early["pedestal_gain"]) * held_start,
    }
    params.update(fit_hold_error(sweep, ramps))

    # The model samples its own lagging output, so its aperture is the effective sampling instant
    # plus its loop lag at the ramp's levels: held = target(vin(edge + aperture - tau)).
    held = waveform.value_at(t, out, ramp_edges + HELD_READ)
    after = ramp_edges + HELD_READ
    correction = hold_error(waveform.value_at(t, vin, after) - held, waveform.value_at(t, slope, after),
                            *(params[name] for name in HOLD_NAMES))
    sampled = held - correction
    sampled = (sampled - early["pedestal_v"]) / (1 + early["pedestal_gain"])
    target_in = (sampled - offset) / gain
    instants = []
    for edge, level in zip(ramp_edges, target_in):
        window = (t > edge - 10e-9) & (t < edge + 10e-9)
        order = np.argsort(vin[window])
        instants.append(np.interp(level, vin[window][order], t[window][order]))
    params["aperture_ns"] = float(np.mean(np.array(instants) - ramp_edges)) * 1e9 + lag_ns
    return params


# Timeline of benches/model/step.sp, in seconds: a level every 100 ns from 0 V, changed 0.5 ns before
# each track edge, so the sample after each edge at 100n + 25 ns holds the step's residue and the one
# at 100n + 75 ns the settled value. Then ramps through RAMP_LEVELS, up and down in turn, each across
# the sampling edge at 75 ns into its 100 ns slot.
STEP_COUNT = 16
STEP_PERIOD = 100e-9
FIRST_SAMPLE = 25e-9
SETTLED_SAMPLE = 75e-9
RAMP_START = 1700e-9
RAMP_LEVELS = (-0.4, -0.2, 0.0, 0.2, 0.4)
RAMP_SAMPLE = 75e-9


def paired(x, y, least, what):
    """x and y as arrays of one length, at least `least` long and finite, for a fit of y against x."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if x.size < least or x.size != y.size:
        raise MeasureError(f"the {what} fit needs {least} pairs, not {x.size} and {y.size} values")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError(f"a value of the {what} fit is not a number")
    return x, y


def settling_residue(step, residue):
    """r1 and r3 of residue = r1 * step + r3 * step**3, with the rms misfit."""
    step, residue = paired(step, residue, 6, "residue")
    if np.max(step) < 0.5 or np.min(step) > -0.5:
        raise MeasureError("the steps must reach 0.5 V each way")
    basis = np.column_stack([step, step**3])
    (r1, r3), *_ = np.linalg.lstsq(basis, residue, rcond=None)
    misfit = residue - basis @ np.array([r1, r3])
    return {"residue_gain": float(r1), "residue_per_v2": float(r3),
            "residue_fit_rms_v": float(np.sqrt(np.mean(misfit**2)))}


def sampling_delay(level, delay_ns):
    """tau_per_v2 from delay = d0 + d2 * level**2 (ns): the model's loop lag grows by tau_per_v2 * level**2,
    so the sampled input comes that much earlier."""
    level, delay_ns = paired(level, delay_ns, 4, "delay")
    if np.min(np.abs(level)) > 0.1 or np.max(np.abs(level)) < 0.3:
        raise MeasureError("the ramps must pass near zero and beyond 0.3 V")
    basis = np.column_stack([np.ones_like(level), level**2])
    (d0, d2), *_ = np.linalg.lstsq(basis, delay_ns, rcond=None)
    misfit = delay_ns - basis @ np.array([d0, d2])
    return {"tau_per_v2": float(-d2), "delay_fit_rms_ns": float(np.sqrt(np.mean(misfit**2)))}


def step_deck(t, clk, vin, out, vdd, gain):
    """Residue and delay parameters from benches/model/step.sp, each held value as the next stage reads
    it, 1 ns before the following track edge."""
    t, clk, vin, out = (np.asarray(a, float) for a in (t, clk, vin, out))
    edges = falling_edges(t, clk, vdd)
    rises = waveform.crossings(t, clk, vdd / 2, rising=True)

    def held(sampling_edges):
        reads = []
        for edge in sampling_edges:
            later = rises[rises > edge]
            if later.size == 0:
                raise MeasureError(f"no track edge after the sampling edge at {edge * 1e9:.1f} ns")
            reads.append(later[0] - READ_BEFORE_TRACK)
        return waveform.value_at(t, out, np.array(reads))

    # residue of each step against the settled value
    periods = np.arange(STEP_COUNT + 1) * STEP_PERIOD
    first = nearest_edges(edges, periods[1:] + FIRST_SAMPLE)
    settled = held(nearest_edges(edges, periods + SETTLED_SAMPLE))
    params = settling_residue(np.diff(settled), held(first) - settled[1:])

    # Delay of each up and down pair through one level. Pedestal and static error are the same for
    # both, so they drop out of the difference of the held values.
    slots = RAMP_START + np.arange(2 * len(RAMP_LEVELS)) * STEP_PERIOD
    ramp_edges = nearest_edges(edges, slots + RAMP_SAMPLE)
    ramp_held = held(ramp_edges) / gain
    at_edge = waveform.value_at(t, vin, ramp_edges)
    slope = (waveform.value_at(t, vin, ramp_edges + 1e-9)
             - waveform.value_at(t, vin, ramp_edges - 1e-9)) / 2e-9
    up, down = slice(0, None, 2), slice(1, None, 2)
    if np.any(slope[up] <= 0) or np.any(slope[down] >= 0):
        raise MeasureError("the ramps must run up and down in turn across their sampling edges")
    delay = ((ramp_held[up] - ramp_held[down]) - (at_edge[up] - at_edge[down])) / (slope[up] - slope[down])
    params.update(sampling_delay((at_edge[up] + at_edge[down]) / 2, delay * 1e9))
    return params


def pad_deck(t, out, pad, step, settle_from):
    """Offset, gain, time constant and slew of the test path from benches/model/pad.sp."""
    t, out, pad = (np.asarray(a, float) for a in (t, out, pad))
    before = (t > step - 100e-9) & (t < step - 1e-9)
    after = t >= settle_from
    if before.sum() < 5 or after.sum() < 5:
        raise MeasureError("the pad run is too short for its step")
    initial, final = np.mean(pad[before]), np.mean(pad[after])
    if abs(final - initial) < 0.1:
        raise MeasureError("the pad step is under 0.1 V")
    offset = float(np.mean(pad[before] - out[before]))
    gain = float((np.mean(pad[after]) - offset) / np.mean(out[after]))
    window = (t >= step) & (t < settle_from)
    # The area above a first-order response is its time constant. The core's own step is taken off,
    # because the buffer follows the output, not the input.
    out_initial, out_final = np.mean(out[before]), np.mean(out[after])
    tau = np.trapezoid((final - pad[window]) / (final - initial)
                       - (out_final - out[window]) / (out_final - out_initial), t[window])
    return {"pad_gain": gain, "pad_offset_v": offset, "pad_tau_ns": float(tau) * 1e9,
            "pad_slew_v_per_ns": slew_rate(t, pad, step)}
