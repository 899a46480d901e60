"""Short tests of the model's parameter extraction: known answers, both orders of a worst case, bad input."""

import numpy as np
import pytest

from anitrak_measure import MeasureError, model_params
from anitrak_measure.__main__ import main


# static transfer

def test_static_transfer_known_polynomial():
    vin = np.linspace(-0.6, 0.6, 61)
    gain, offset, a2, a3 = 0.998, 1.5e-3, -2e-3, 4e-3
    vout = offset + gain * (vin + a2 * vin**2 + a3 * vin**3)
    fit = model_params.static_transfer(vin, vout)
    assert fit["gain"] == pytest.approx(gain, rel=1e-9)
    assert fit["offset_v"] == pytest.approx(offset, rel=1e-6)
    assert fit["a2_per_v"] == pytest.approx(a2, rel=1e-6)
    assert fit["a3_per_v2"] == pytest.approx(a3, rel=1e-6)


def test_static_transfer_refuses_an_inverted_or_short_sweep():
    vin = np.linspace(-0.6, 0.6, 61)
    with pytest.raises(MeasureError):
        model_params.static_transfer(vin, -vin)
    with pytest.raises(MeasureError):
        model_params.static_transfer(vin[:5], vin[:5])


# slew rate

def slewing_step(t, start, rate, final):
    """A step that slews at rate (V/s) to final, then stays."""
    return np.clip((t - start) * rate, None, final) * (t >= start)


def test_slew_rate_of_a_known_ramp():
    t = np.linspace(0, 50e-9, 5001)
    out = slewing_step(t, 10e-9, 0.2e9, 1.0)
    assert model_params.slew_rate(t, out, 10e-9) == pytest.approx(0.2, rel=0.01)


def test_slew_rate_takes_the_faster_edge_in_either_order():
    t = np.linspace(0, 100e-9, 10001)
    rise = slewing_step(t, 10e-9, 0.1e9, 1.0)
    fall = slewing_step(t, 50e-9, 0.3e9, 1.0)
    assert model_params.slew_rate(t, rise - fall, 5e-9) == pytest.approx(0.3, rel=0.01)
    rise = slewing_step(t, 10e-9, 0.3e9, 1.0)
    fall = slewing_step(t, 50e-9, 0.1e9, 1.0)
    assert model_params.slew_rate(t, rise - fall, 5e-9) == pytest.approx(0.3, rel=0.01)


# pedestal and lag

def test_pedestal_known_line_with_its_sign():
    track = np.array([-0.4, 0.0, 0.4, 0.4])
    held = track + 2e-4 - 1.6e-3 * track
    fit = model_params.pedestal(track, held)
    assert fit["pedestal_v"] == pytest.approx(2e-4, rel=1e-6)
    assert fit["pedestal_gain"] == pytest.approx(-1.6e-3, rel=1e-6)


def test_pedestal_needs_spread_levels():
    with pytest.raises(MeasureError):
        model_params.pedestal([0.0, 0.01, 0.02], [0.0, 0.01, 0.02])


def test_ramp_lag_of_a_first_order_loop():
    tau, slope = 2e-9, 1e7
    t = np.linspace(0, 100e-9, 20001)
    vin = slope * t
    out = np.zeros_like(t)
    for i in range(1, t.size):
        out[i] = out[i - 1] + (vin[i - 1] - out[i - 1]) * (t[i] - t[i - 1]) / tau
    assert model_params.ramp_lag(t, vin, out, np.array([60e-9, 80e-9]), 1.0, 0.0) == pytest.approx(2.0, rel=0.01)


def test_ramp_lag_refuses_a_lead():
    t = np.linspace(0, 100e-9, 1001)
    vin = 1e7 * t
    with pytest.raises(MeasureError):
        model_params.ramp_lag(t, vin, vin + 0.01, np.array([50e-9]), 1.0, 0.0)


def test_missing_sampling_edge_is_an_error():
    with pytest.raises(MeasureError):
        model_params.nearest_edges(np.array([25e-9, 75e-9]), [125e-9])


# hold error

TRUE_HOLD = (-5e-4, -0.015, 0.40, 0.02, 0.016, 0.06)


def hold_data():
    """Long holds swept by two tones, and ramps in normal holds, from the model's own function."""
    t = np.linspace(0, 400e-9, 8001)
    vin = 0.5 * np.sin(2 * np.pi * 4.84375e6 * t) + 0.2 * np.sin(2 * np.pi * 9.84375e6 * t)
    slope = np.gradient(vin, t) * 1e-9
    sweep = {"difference": vin, "slope": slope, "error": model_params.hold_error(vin, slope, *TRUE_HOLD)}
    rate = np.array([5, -5, 10, -10, 20, -20, 30, -30, 10, -10, 30, -30]) * 1e-3
    flat = np.array([False] * 8 + [True] * 4)
    start = {"difference_start": rate * 1.0, "slope_start": rate}
    read = {"difference": rate * np.where(flat, 10.0, 23.0), "slope": np.where(flat, 0.0, rate)}
    change = (model_params.hold_error(read["difference"], read["slope"], *TRUE_HOLD)
              - model_params.hold_error(start["difference_start"], start["slope_start"], *TRUE_HOLD))
    return sweep, {**start, **read, "change": change}


def test_hold_error_fit_recovers_known_parameters():
    sweep, ramps = hold_data()
    fit = model_params.fit_hold_error(sweep, ramps)
    for name, value in zip(model_params.HOLD_NAMES, TRUE_HOLD):
        assert fit[name] == pytest.approx(value, rel=0.02, abs=1e-5), name
    assert fit["hold_fit_rms_v"] < 1e-6 and fit["ramp_fit_rms_v"] < 1e-6


def test_hold_error_is_opposite_to_the_input_beyond_the_knee():
    beyond = model_params.hold_error(np.array([0.6, -0.6]), np.zeros(2), *TRUE_HOLD)
    assert beyond[0] < -2e-3 and beyond[1] > 2e-3


def test_hold_error_fit_needs_sweeps_both_ways():
    sweep, ramps = hold_data()
    one_way = sweep["difference"] > 0
    with pytest.raises(MeasureError):
        model_params.fit_hold_error({k: v[one_way] for k, v in sweep.items()}, ramps)
    short = {k: v[:4] for k, v in ramps.items()}
    with pytest.raises(MeasureError):
        model_params.fit_hold_error(sweep, short)


def test_hold_error_fit_sets_an_unneeded_clip_off():
    sweep, ramps = hold_data()
    plain = (-5e-4, -0.015, 0.4, 0.02, 0.0, 0.0)
    sweep["error"] = model_params.hold_error(sweep["difference"], sweep["slope"], *plain)
    ramps["change"] = (model_params.hold_error(ramps["difference"], ramps["slope"], *plain)
                       - model_params.hold_error(ramps["difference_start"], ramps["slope_start"], *plain))
    fit = model_params.fit_hold_error(sweep, ramps)
    assert fit["feedthrough"] == pytest.approx(-5e-4, rel=1e-3)
    assert fit["feedthrough_ns"] == pytest.approx(-0.015, rel=1e-3)
    assert (fit["clip_knee_v"], fit["clip_gain"], fit["clip_gain_ns"]) == (1.0, 0.0, 0.0)


def test_tone_ratio():
    t = np.linspace(0, 4 / 4.84375e6, 4001)
    vin = 0.5 * np.sin(2 * np.pi * 4.84375e6 * t)
    out = 5e-3 * np.cos(2 * np.pi * 4.84375e6 * t) + 1e-3
    assert model_params.tone_ratio_db(t, out, vin, 4.84375e6) == pytest.approx(-40.0, abs=0.01)


# settling residue and sampling delay

RESIDUE = (2e-4, -6e-4)
LEVELS = [0, -0.1, 0.1, -0.2, 0.2, -0.3, 0.3, -0.4, 0.4, -0.5, 0.5, -0.5, 0.4, -0.3, 0.2, -0.1, 0]
RAMPS = [(level, sign) for level in (-0.4, -0.2, 0.0, 0.2, 0.4) for sign in (1, -1)]


def step_run(residue=RESIDUE, delay_ns=(-1.1, -0.1), gain=0.999, end=2702e-9):
    """Clock, input and output of the step deck. The output is flat through each hold at the held value:
    the level itself when settled, plus the residue of its step in the first hold after a change, and
    on a ramp gain * vin(edge + d0 + d2 * level**2)."""
    t = np.arange(0, end, 0.05e-9)
    clk = 1.8 * ((t < 25.1e-9) | (((t - 25.1e-9) % 50e-9) >= 25e-9))
    times, values = [0.0], [0.0]
    for index in range(1, len(LEVELS)):
        times += [100e-9 * index - 0.5e-9, 100e-9 * index - 0.3e-9]
        values += [LEVELS[index - 1], LEVELS[index]]
    last = 0.0
    for index, (level, sign) in enumerate(RAMPS):
        slot = 1700e-9 + 100e-9 * index
        edge = slot + 75.1e-9
        times += [slot - 0.5e-9, slot - 0.3e-9, edge - 16e-9, edge + 3e-9]
        values += [last, level - 0.16 * sign, level - 0.16 * sign, level + 0.03 * sign]
        last = level + 0.03 * sign
    vin = np.interp(t, times, values)

    out = vin.copy()
    for fall in np.arange(25.1e-9, end - 25e-9, 50e-9):
        hold = (t >= fall) & (t < fall + 25e-9)
        slot = int(fall // 100e-9)
        if slot < len(LEVELS):
            value = LEVELS[slot]
            if slot > 0 and fall % 100e-9 < 50e-9:
                step = LEVELS[slot] - LEVELS[slot - 1]
                value += residue[0] * step + residue[1] * step**3
        elif fall % 100e-9 > 50e-9 and slot - len(LEVELS) < len(RAMPS):
            level, sign = RAMPS[slot - len(LEVELS)]
            value = gain * (level + sign * 0.01 * (delay_ns[0] + delay_ns[1] * level**2))
        else:
            continue
        out[hold] = value
    return t, clk, vin, out


def test_settling_residue_known_odd_polynomial():
    step = np.array([-1.0, -0.7, -0.3, 0.2, 0.6, 1.0])
    fit = model_params.settling_residue(step, 2e-4 * step - 6e-4 * step**3)
    assert fit["residue_gain"] == pytest.approx(2e-4, rel=1e-6)
    assert fit["residue_per_v2"] == pytest.approx(-6e-4, rel=1e-6)
    assert fit["residue_fit_rms_v"] < 1e-12


def test_step_deck_reads_residue_and_delay_with_their_signs():
    fit = model_params.step_deck(*step_run(), 1.8, 0.999)
    assert fit["residue_gain"] == pytest.approx(RESIDUE[0], rel=1e-3)
    assert fit["residue_per_v2"] == pytest.approx(RESIDUE[1], rel=1e-3)
    assert fit["tau_per_v2"] == pytest.approx(0.1, rel=0.01)
    fit = model_params.step_deck(*step_run(residue=(-RESIDUE[0], 2 * RESIDUE[1]), delay_ns=(-1.1, 0.05)),
                                 1.8, 0.999)
    assert fit["residue_gain"] == pytest.approx(-RESIDUE[0], rel=1e-3)
    assert fit["residue_per_v2"] == pytest.approx(2 * RESIDUE[1], rel=1e-3)
    assert fit["tau_per_v2"] == pytest.approx(-0.05, rel=0.02)


def test_sampling_delay_known_parabola():
    level = np.array([-0.4, -0.2, 0.0, 0.2, 0.4])
    fit = model_params.sampling_delay(level, -1.1 - 0.12 * level**2)
    assert fit["tau_per_v2"] == pytest.approx(0.12, rel=1e-6)
    assert fit["delay_fit_rms_ns"] < 1e-9


def test_settling_residue_refuses_one_way_short_or_garbled_steps():
    step = np.array([0.1, 0.3, 0.5, 0.7, 0.9, 1.0])
    with pytest.raises(MeasureError):
        model_params.settling_residue(step, 1e-4 * step)
    with pytest.raises(MeasureError):
        model_params.settling_residue([-0.6, 0.6], [1e-4, -1e-4])
    garbled = np.concatenate([-step, step])
    residue = 1e-4 * garbled
    residue[3] = np.nan
    with pytest.raises(MeasureError):
        model_params.settling_residue(garbled, residue)
    with pytest.raises(MeasureError):
        model_params.settling_residue(garbled, residue[:-1])


def test_sampling_delay_refuses_narrow_or_garbled_levels():
    with pytest.raises(MeasureError):
        model_params.sampling_delay([0.2, 0.25, 0.3, 0.35], [-1.1] * 4)
    with pytest.raises(MeasureError):
        model_params.sampling_delay([-0.4, 0.0, 0.4, np.nan], [-1.1] * 4)


def test_step_deck_refuses_a_cut_run_or_swapped_ramps():
    with pytest.raises(MeasureError):
        model_params.step_deck(*step_run(end=2200e-9), 1.8, 0.999)
    t, clk, vin, out = step_run()
    ramps = t > 1700e-9
    with pytest.raises(MeasureError):
        model_params.step_deck(t, clk, np.where(ramps, -vin, vin), out, 1.8, 0.999)


def test_model_params_refuses_a_missing_or_garbled_step_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    vin = np.linspace(-0.6, 0.6, 61)
    np.savetxt(tmp_path / "dc.txt", np.column_stack([vin, vin, vin, vin]))
    assert main(["--vdd", "1.8", "model-params"]) == 2
    assert "step.txt: no such file" in capsys.readouterr().out
    t, clk, vin, out = step_run()
    np.savetxt(tmp_path / "step.txt", np.column_stack([t, clk, t, out])[::20])
    assert main(["--vdd", "1.8", "model-params"]) == 2
    assert "step.txt: 4 columns" in capsys.readouterr().out


# test path

def test_pad_deck_first_order_buffer():
    t = np.linspace(0, 700e-9, 70001)
    step, tau = 300e-9, 5e-9
    out = 0.4 * (t >= step)
    pad = 1e-3 + 0.999 * out * (1 - np.exp(-(t - step) / tau))
    fit = model_params.pad_deck(t, out, pad, step, 500e-9)
    assert fit["pad_offset_v"] == pytest.approx(1e-3, rel=1e-6)
    assert fit["pad_gain"] == pytest.approx(0.999, rel=1e-4)
    assert fit["pad_tau_ns"] == pytest.approx(5.0, rel=0.02)


def test_pad_deck_needs_a_step():
    t = np.linspace(0, 700e-9, 7001)
    with pytest.raises(MeasureError):
        model_params.pad_deck(t, np.zeros_like(t), np.zeros_like(t), 300e-9, 500e-9)


# command line

def test_model_sfdr_refuses_a_garbled_model_file(tmp_path, monkeypatch):
    t = np.arange(0, 2e-6, 1e-10)
    clk = 1.8 * ((t % 50e-9) < 25e-9)
    np.savetxt(tmp_path / "sfdr.txt", np.column_stack([t, clk, t, 0 * t, t, 0 * t]))
    (tmp_path / "model_held.txt").write_text("49.1 0.1 7\n99.1 0.2 7\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["--vdd", "1.8", "model-sfdr", "sfdr.txt", "model_held.txt", "--cycles", "31"]) == 2


def tone_run(tmp_path, phase=0.3, amplitude=0.5):
    t = np.arange(0, 1e-6, 1e-11)
    clk = 1.8 * (((t - 25.1e-9) % 50e-9) >= 25e-9)
    vin = amplitude * np.sin(2 * np.pi * 4.84375e6 * t + phase)
    np.savetxt(tmp_path / "sfdr.txt", np.column_stack([t, clk, t, vin, t, vin]))


def test_model_tone_gives_the_pin_tone_and_first_edge(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for phase in (0.3, -0.3):
        tone_run(tmp_path, phase=phase, amplitude=0.48)
        assert main(["--vdd", "1.8", "model-tone", "sfdr.txt"]) == 0
        words = dict(word.lstrip("+").split("=") for word in capsys.readouterr().out.split())
        assert float(words["amplitude_v"]) == pytest.approx(0.48, rel=1e-4)
        assert float(words["phase_rad"]) == pytest.approx(phase, abs=1e-4)
        assert float(words["first_fall_ns"]) == pytest.approx(25.1, abs=0.02)
        assert int(words["periods"]) == 20


def test_model_tone_refuses_a_missing_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["--vdd", "1.8", "model-tone", "sfdr.txt"]) == 2


def test_noise_estimate_refuses_a_missing_temperature(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    f = np.logspace(3, 9, 61)
    np.savetxt(tmp_path / "noise.txt", np.column_stack([f, np.full_like(f, 1e-8)]))
    np.savetxt(tmp_path / "cap.txt", np.array([[1e6, 2 * np.pi * 1e6 * 5.5e-12]]))
    from anitrak_measure.__main__ import noise_estimate
    with pytest.raises(MeasureError):
        noise_estimate(str(tmp_path / "noise.txt"), str(tmp_path / "cap.txt"))
    assert noise_estimate(str(tmp_path / "noise.txt"), str(tmp_path / "cap.txt"), celsius=27)["total"] > 0
