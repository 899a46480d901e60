"""Figures of the anitrak benches from the files that their decks write, printed as name = value."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import MeasureError, dynamic, feedthrough, loop, model_params, noise, response, settling, spectrum, waveform

READ_BEFORE_TRACK = 1e-9
# Noise below this is printed apart, because above the track loop's crossing the hold amplifier dominates.
LOW_BAND = 200e6


def _folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def _vdd(args):
    if args.vdd is not None:
        return args.vdd
    if "SIGNOFF_VDD" not in os.environ:
        raise MeasureError("no supply given: use --vdd or set SIGNOFF_VDD")
    return float(os.environ["SIGNOFF_VDD"])


def held_values(t, clk, out, vdd, skip=0):
    """(read times, held values): the output 1 ns before each track edge (rising clk) after the first `skip`."""
    edges = waveform.crossings(t, clk, vdd / 2, rising=True)[skip:]
    if edges.size == 0:
        raise MeasureError("the clock has no track edge to read a held value before")
    times = edges - READ_BEFORE_TRACK
    return times, waveform.value_at(t, out, times)


def sample_instants(t, clk, vdd, reads):
    """The sampling edge (falling clk) that precedes each read time."""
    falls = waveform.crossings(t, clk, vdd / 2, rising=False)
    index = np.searchsorted(falls, reads) - 1
    if np.any(index < 0):
        raise MeasureError("a held value has no sampling edge before it")
    return falls[index]


def held_record(args, names=("clk", "out")):
    """The file's columns, and the instants and values of the first args.count held values."""
    data = waveform.read_wrdata(args.file, list(names))
    reads, held = held_values(data["x"], data["clk"], data["out"], _vdd(args), args.skip)
    if held.size < args.count:
        raise MeasureError(f"{held.size} held values, {args.count} needed")
    return data, reads[:args.count], held[:args.count]


def cmd_sfdr(args):
    _, _, record = held_record(args)
    dbc, spur = spectrum.sfdr(record, args.cycles)
    print(f"sfdr_dbc = {dbc:.3f}")
    print(f"spur_bin = {spur}")
    print(f"amplitude_v = {spectrum.amplitude(record, args.cycles):.6f}")


def cmd_held(args):
    vdd = _vdd(args)
    data = waveform.read_wrdata(args.file, ["clk", "out", "in", "trk"])
    reads, held = held_values(data["x"], data["clk"], data["out"], vdd, args.skip)
    instants = sample_instants(data["x"], data["clk"], vdd, reads)
    error = held - waveform.value_at(data["x"], data["in"], instants)
    if args.ready is None:
        print(f"held_err_mv = {1e3 * abs(waveform.worst(error)):.4f}")
        rises = waveform.crossings(data["x"], data["trk"], vdd / 2, rising=True)
        falls = waveform.crossings(data["x"], data["trk"], vdd / 2, rising=False)
        widths = [fall - rise for rise in rises for fall in falls[falls > rise][:1]]
        print(f"track_min_ns = {1e9 * waveform.least(widths):.4f}")
        return
    bad = np.nonzero(np.abs(error) > args.band)[0]
    if bad.size and bad[-1] == error.size - 1:
        raise MeasureError(f"the last held value is still {1e3 * error[-1]:.2f} mV off")
    first_good = instants[bad[-1] + 1] if bad.size else instants[0]
    print(f"ready_us = {1e6 * max(first_good - args.ready, 0.0):.4f}")


def cmd_settle(args):
    data = waveform.read_wrdata(args.file, ["out", "xcm"])
    t, out = data["x"], data["out"]
    window = (t >= args.final_from) & (t <= args.final_to)
    if window.sum() < 2:
        raise MeasureError("no points in the window that gives the final value")
    final = float(out[window].mean())
    value = settling.settling_time(t, out, args.start, final, abs(final) * args.fraction)
    print(f"settle_ns = {1e9 * value:.4f}")
    print(f"final_v = {final:.6f}")

    # A slow undershoot follows the ringing and comes within 0.15 mV of the band at ss_hot, where a little
    # more of it would move the settling figure by several ns, so its peak after the row's 20 ns is printed.
    tail = settling.peak_error(t, out, final, args.start + args.tail_from, args.start + args.tail_to)
    print(f"tail_peak_mv = {1e3 * tail:.4f}")
    print(f"band_mv = {1e3 * abs(final) * args.fraction:.4f}")
    after = t >= args.start
    print(f"xcm_min_v = {data['xcm'][after].min():.4f}")
    print(f"xcm_max_v = {data['xcm'][after].max():.4f}")


def cmd_feedthrough(args):
    data = waveform.read_wrdata(args.file, ["freeze", "in", "out"])
    figures = feedthrough.feedthrough(data["x"], data["freeze"], data["in"], data["out"], _vdd(args),
                                      args.frequencies)
    for frequency, figure in zip(args.frequencies, figures):
        name = f"{frequency / 1e6:.2f}".replace(".", "m")
        print(f"feedthrough_{name}_db = {figure:.3f}")
    print(f"feedthrough_db = {max(figures):.3f}")


def noise_estimate(noise_file, cap_file, cap_volts=1.0, fmax=1e9, celsius=None):
    """Track noise, hold capacitance and kT/C from the noise bench's files: a dict of values in V and F."""
    data = waveform.read_wrdata(noise_file, ["density"])
    cap = waveform.read_wrdata(cap_file, ["current"], min_rows=1)
    frequency, current = cap["x"][0], cap["current"][0]
    if not frequency > 0:
        raise MeasureError("the capacitance file has no frequency")
    capacitance = current / (2 * np.pi * frequency * cap_volts)
    if celsius is None:
        celsius = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    track = noise.integrated_rms(data["x"], data["density"], fmax)
    hold = noise.ktc_differential(capacitance, celsius)
    return {"frequency": data["x"], "density": data["density"], "track": track, "capacitance": capacitance,
            "hold": hold, "total": noise.total(track, hold)}


def cmd_noise(args):
    estimate = noise_estimate(args.file, args.cap_file, args.cap_volts, args.fmax, args.temp)
    frequency, density = estimate["frequency"], estimate["density"]
    print(f"density_10m_nv = {1e9 * noise.density_at(frequency, density, 10e6):.3f}")
    print(f"track_200m_uv = {1e6 * noise.integrated_rms(frequency, density, LOW_BAND):.3f}")
    print(f"track_uv = {1e6 * estimate['track']:.3f}")
    print(f"ch_pf = {1e12 * estimate['capacitance']:.4f}")
    print(f"ktc_uv = {1e6 * estimate['hold']:.3f}")
    print(f"noise_uv = {1e6 * estimate['total']:.3f}")


def frequency_label(frequency):
    """A figure's name for a frequency: 100k for 100 kHz, 9m9 for 9.9 MHz, 20m for 20 MHz."""
    unit, scale = ("k", 1e3) if frequency < 1e6 else ("m", 1e6)
    text = f"{frequency / scale:.6g}"
    return text.replace(".", unit) if "." in text else text + unit


def cmd_dynamic(args):
    _, _, record = held_record(args)
    amplitude, _ = spectrum.tone(record, args.cycles)
    thd, levels = spectrum.thd(record, args.cycles)
    estimate = noise_estimate(args.noise_file, args.cap_file, celsius=args.temp)
    snr = dynamic.snr_db(amplitude, estimate["total"])
    print(f"tone_v = {amplitude:.6f}")
    for harmonic, level in levels.items():
        print(f"h{harmonic}_dbc = {level:.3f}")
    print(f"thd_dbc = {thd:.3f}")
    print(f"noise_uv = {1e6 * estimate['total']:.3f}")
    print(f"snr_estimate_db = {snr:.3f}")
    print(f"sinad_estimate_db = {dynamic.sinad_db(snr, thd):.3f}")


def cmd_ripple(args):
    data, reads, held = held_record(args, ("clk", "out", "disturbance"))
    period = np.diff(reads)
    if np.any(np.abs(period * args.rate - 1) > 1e-2):
        raise MeasureError(f"the held values are not spaced at {args.rate:.9g} S/s")
    disturbance = waveform.value_at(data["x"], data["disturbance"], reads)
    figures = []
    for frequency in args.frequencies:
        figure = dynamic.rejection_db(held, disturbance, frequency, args.rate)
        print(f"{args.name}_{frequency_label(frequency)}_db = {figure:.3f}")
        figures.append(figure)
    print(f"{args.name}_db = {max(figures):.3f}")


def cmd_bandwidth(args):
    data = waveform.read_wrdata(args.file, ["out_re", "out_im", "pin_re", "pin_im", "source_re", "source_im"])
    out = data["out_re"] + 1j * data["out_im"]
    transfer = out / (data["pin_re"] + 1j * data["pin_im"])
    edge, gain, peaking = response.bandwidth(data["x"], transfer)
    print(f"bandwidth_mhz = {edge / 1e6:.3f}")
    print(f"gain_db = {gain:.4f}")
    print(f"peaking_db = {peaking:.3f}")
    print(f"delay_1m_ns = {1e9 * response.delay_at(data['x'], transfer, 1e6):.4f}")
    edge, gain, _ = response.bandwidth(data["x"], out / (data["source_re"] + 1j * data["source_im"]))
    print(f"bandwidth_source_mhz = {edge / 1e6:.3f}")
    print(f"gain_source_db = {gain:.4f}")


def cmd_fpbw(args):
    if len(args.files) != len(args.frequencies):
        raise MeasureError(f"{len(args.files)} files for {len(args.frequencies)} tones")
    amplitudes = []
    for path, frequency in zip(args.files, args.frequencies):
        data = waveform.read_wrdata(path, ["out", "pin"])
        amplitude = response.track_amplitude(data["x"], data["out"], frequency, args.periods)
        pin = response.track_amplitude(data["x"], data["pin"], frequency, args.periods)
        print(f"out_{frequency_label(frequency)}_v = {amplitude:.5f}")
        print(f"pin_{frequency_label(frequency)}_v = {pin:.5f}")
        amplitudes.append(amplitude)
    print(f"fpbw_mhz = {response.full_power_bandwidth(args.frequencies, amplitudes) / 1e6:.3f}")


def cmd_loop(args):
    if args.log:
        waveform.check_operating_point(args.log)
    margins = []
    for path in args.files:
        data = waveform.read_wrdata(path, ["b_re", "b_im", "c_re", "c_im"])
        gain = loop.loop_gain(data["b_re"] + 1j * data["b_im"], data["c_re"] + 1j * data["c_im"])
        margin, unity = loop.phase_margin(data["x"], gain)
        name = Path(path).stem
        print(f"{name}_pm_deg = {margin:.3f}")
        print(f"{name}_ugf_mhz = {unity / 1e6:.3f}")
        margins.append(margin)
    print(f"pm_deg = {waveform.least(margins):.3f}")


def long_hold_edges(t, clk, freeze, vdd):
    """The sampling edge (falling clk) of each long hold, the last one before freeze rises."""
    starts = waveform.crossings(t, freeze, vdd / 2, rising=True)
    falls = waveform.crossings(t, clk, vdd / 2, rising=False)
    rises = waveform.crossings(t, clk, vdd / 2, rising=True)
    edges = []
    for start in starts:
        fall, rise = falls[falls < start], rises[rises < start]
        if fall.size == 0 or (rise.size and rise[-1] > fall[-1]):
            raise MeasureError(f"freeze rises at {1e9 * start:.3f} ns with no sampling edge in the low phase before it")
        edges.append(fall[-1])
    return np.array(edges)


def cmd_pad(args):
    vdd = _vdd(args)
    data = waveform.read_wrdata(args.file, ["clk", "freeze", "in", "pad", "core"])
    t = data["x"]
    edges = long_hold_edges(t, data["clk"], data["freeze"], vdd)
    needed = max(args.holds, 2)
    if edges.size < needed:
        raise MeasureError(f"{edges.size} long holds, {needed} needed")

    # read instants
    # The held value is read 1 ns before the track edge that the long hold skips, where the next stage
    # reads it in normal mode, so whatever the core does later in the hold counts against the pad.
    rises = waveform.crossings(t, data["clk"], vdd / 2, rising=True)
    ends = waveform.crossings(t, data["freeze"], vdd / 2, rising=False)
    pad_reads = edges + args.read_after
    held_reads, track_starts = [], []
    for edge, pad_read in zip(edges, pad_reads):
        after, before = rises[rises > edge], rises[rises < edge]
        if after.size == 0:
            raise MeasureError(f"the clock does not rise after the sampling edge at {1e9 * edge:.3f} ns")
        if np.any((ends > edge) & (ends < pad_read)):
            raise MeasureError(f"the long hold sampled at {1e9 * edge:.3f} ns ends before the pad is read")
        held_reads.append(after[0] - READ_BEFORE_TRACK)
        track_starts.append(before[-1] if before.size else t[0])
    held_reads = np.array(held_reads)
    if np.any(held_reads >= pad_reads):
        raise MeasureError("the pad is read before the held value")
    held = waveform.value_at(t, data["core"], held_reads)
    droop = waveform.value_at(t, data["core"], pad_reads) - held
    error = waveform.value_at(t, data["pad"], pad_reads) - held
    inputs = waveform.value_at(t, data["in"], pad_reads)

    # The static offset comes from the hold whose input stays at zero from the track phase that took the
    # sample to the pad read. Exactly one such hold is expected, so a bench that loses it fails here.
    quiet = []
    for start, pad_read in zip(track_starts, pad_reads):
        window = (t >= start) & (t <= pad_read)
        ends_in = waveform.value_at(t, data["in"], [start, pad_read])
        quiet.append(max(np.abs(data["in"][window]).max(initial=0.0), np.abs(ends_in).max()) <= args.zero_band)
    zero = np.nonzero(quiet)[0]
    if zero.size != 1:
        raise MeasureError(f"{zero.size} long holds at zero input, one needed for the static offset")
    offset = error[zero[0]]
    others = np.array([index for index in range(edges.size) if index != zero[0]])
    corrected = error - offset

    for index in range(edges.size):
        name = f"hold{index + 1}"
        print(f"{name}_held_v = {held[index]:.5f}")
        print(f"{name}_input_v = {inputs[index]:.5f}")
        print(f"{name}_droop_mv = {1e3 * droop[index]:.4f}")
        print(f"{name}_err_mv = {1e3 * corrected[index]:.4f}")
    print(f"offset_mv = {1e3 * offset:.4f}")
    print(f"held_span_v = {held[others].max() - held[others].min():.4f}")
    print(f"droop_mv = {1e3 * waveform.worst(droop):.4f}")
    print(f"pad_err_mv = {1e3 * abs(waveform.worst(corrected[others])):.4f}")


def cmd_model_params(args):
    folder = _folder()
    vdd = _vdd(args)
    dc = waveform.read_wrdata(str(folder / "dc.txt"), ["vin", "out"])
    params = model_params.static_transfer(dc["vin"], dc["out"])
    steps = waveform.read_wrdata(str(folder / "step.txt"), ["clk", "vin", "out"])
    params.update(model_params.step_deck(steps["x"], steps["clk"], steps["vin"], steps["out"], vdd,
                                         params["gain"]))
    hold = waveform.read_wrdata(str(folder / "hold.txt"), ["clk", "vin", "out"])
    params.update(model_params.hold_deck(hold["x"], hold["clk"], hold["vin"], hold["out"], vdd,
                                         params["gain"], params["offset_v"], params["tau_per_v2"]))
    if params["tau_ns"] + params["tau_per_v2"] * 0.5**2 <= 0:
        raise MeasureError(f"the loop's lag at full scale is not positive (tau_ns {params['tau_ns']:.4g}, "
                           f"tau_per_v2 {params['tau_per_v2']:.4g})")
    step = waveform.read_wrdata(str(folder / "settle.txt"), ["out", "xcm"])
    params["slew_v_per_ns"] = model_params.slew_rate(step["x"], step["out"], args.step_start)
    pad = waveform.read_wrdata(str(folder / "pad.txt"), ["out", "pad"])
    params.update(model_params.pad_deck(pad["x"], pad["out"], pad["pad"], args.pad_step, args.pad_settled))
    params["noise_v"] = noise_estimate(str(folder / "noise.txt"), str(folder / "cap.txt"), celsius=args.temp)["total"]

    # figures of the runs that are not parameters go to the log only
    shown = {name: value for name, value in params.items()
             if not name.startswith(("feedthrough_4", "feedthrough_9", "hold_fit", "ramp_fit", "residue_fit",
                                     "delay_fit"))}
    with open(folder / args.out, "w") as file:
        for name, value in shown.items():
            file.write(f"{name} = {value:.9g}\n")
    for name, value in params.items():
        print(f"{name} = {value:.6g}")


def cmd_model_tone(args):
    """Plusargs that give the model the transistors' tone and clock."""
    vdd = _vdd(args)
    data = waveform.read_wrdata(args.file, ["clk", "vin", "out"])
    t = data["x"]
    omega = 2 * np.pi * args.frequency
    basis = np.column_stack([np.sin(omega * t), np.cos(omega * t), np.ones_like(t)])
    fit, *_ = np.linalg.lstsq(basis, data["vin"], rcond=None)
    amplitude, phase = np.hypot(fit[0], fit[1]), np.arctan2(fit[1], fit[0])
    falls = waveform.crossings(t, data["clk"], vdd / 2, rising=False)
    if falls.size < 2:
        raise MeasureError("the clock has fewer than two sampling edges")
    print(f"+frequency_mhz={args.frequency / 1e6:.9g} +amplitude_v={amplitude:.9g} +phase_rad={phase:.9g} "
          f"+first_fall_ns={1e9 * falls[0]:.6f} +periods={falls.size}")


def cmd_model_sfdr(args):
    vdd = _vdd(args)
    data = waveform.read_wrdata(args.file, ["clk", "vin", "out"])
    _, held = held_values(data["x"], data["clk"], data["out"], vdd, args.skip)
    model = np.loadtxt(args.model_file, ndmin=2)
    if model.shape[1] != 2:
        raise MeasureError(f"{args.model_file} must hold two columns, time and held value")
    model_held = model[args.skip:, 1]
    for name, record in (("transistors", held), ("model", model_held)):
        if record.size < args.count:
            raise MeasureError(f"the {name} give {record.size} held values, {args.count} needed")
    transistors, spur_t = spectrum.sfdr(held[:args.count], args.cycles)
    modelled, spur_m = spectrum.sfdr(model_held[:args.count], args.cycles)
    print(f"sfdr_transistors_dbc = {transistors:.3f}")
    print(f"sfdr_model_dbc = {modelled:.3f}")
    if args.noisy:
        noisy = np.loadtxt(args.noisy, ndmin=2)
        if noisy.shape[1] != 2 or noisy.shape[0] < args.skip + args.count:
            raise MeasureError(f"{args.noisy} must hold {args.skip + args.count} rows of time and held value")
        print(f"sfdr_model_noise_dbc = {spectrum.sfdr(noisy[args.skip:args.skip + args.count, 1], args.cycles)[0]:.3f}")
    print(f"spur_bin_transistors = {spur_t}")
    print(f"spur_bin_model = {spur_m}")
    print(f"sfdr_err_db = {abs(modelled - transistors):.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="anitrak_measure")
    parser.add_argument("--vdd", type=float, help="supply, for the logic threshold (default SIGNOFF_VDD)")
    commands = parser.add_subparsers(dest="command", required=True)

    sub = commands.add_parser("sfdr", help="SFDR of held values of a coherent tone")
    sub.add_argument("file")
    sub.add_argument("--cycles", type=int, required=True)
    sub.add_argument("--count", type=int, default=128)
    sub.add_argument("--skip", type=int, default=0)
    sub.set_defaults(run=cmd_sfdr)

    sub = commands.add_parser("held", help="held values against the input at each sampling edge")
    sub.add_argument("file")
    sub.add_argument("--skip", type=int, default=0)
    sub.add_argument("--ready", type=float, help="time from which start-up is counted; prints ready_us")
    sub.add_argument("--band", type=float, default=0.01)
    sub.set_defaults(run=cmd_held)

    sub = commands.add_parser("settle", help="settling time of a step from a track edge")
    sub.add_argument("file")
    sub.add_argument("--start", type=float, required=True)
    sub.add_argument("--final-from", type=float, required=True)
    sub.add_argument("--final-to", type=float, required=True)
    sub.add_argument("--fraction", type=float, default=1e-3)
    sub.add_argument("--tail-from", type=float, default=20e-9, help="start of the tail window after --start")
    sub.add_argument("--tail-to", type=float, default=30e-9, help="end of the tail window after --start")
    sub.set_defaults(run=cmd_settle)

    sub = commands.add_parser("feedthrough", help="output tone against input tone in each long hold")
    sub.add_argument("file")
    sub.add_argument("--frequencies", type=float, nargs="+", required=True, help="the tone of each long hold, in order")
    sub.set_defaults(run=cmd_feedthrough)

    sub = commands.add_parser("noise", help="track noise integrated, plus the hold kT/C")
    sub.add_argument("file")
    sub.add_argument("--cap-file", required=True)
    sub.add_argument("--cap-volts", type=float, default=1.0)
    sub.add_argument("--fmax", type=float, default=1e9)
    sub.add_argument("--temp", type=float)
    sub.set_defaults(run=cmd_noise)

    sub = commands.add_parser("dynamic", help="THD of held values of a coherent tone, SNR and SINAD estimates")
    sub.add_argument("file")
    sub.add_argument("--noise-file", required=True)
    sub.add_argument("--cap-file", required=True)
    sub.add_argument("--cycles", type=int, required=True)
    sub.add_argument("--count", type=int, default=128)
    sub.add_argument("--skip", type=int, default=0)
    sub.add_argument("--temp", type=float)
    sub.set_defaults(run=cmd_dynamic)

    sub = commands.add_parser("ripple", help="a disturbance's tones in the held output, over the disturbance")
    sub.add_argument("file")
    sub.add_argument("--name", required=True, help="prefix of the figures, such as psrr")
    sub.add_argument("--frequencies", type=float, nargs="+", required=True)
    sub.add_argument("--rate", type=float, default=20e6)
    sub.add_argument("--count", type=int, required=True)
    sub.add_argument("--skip", type=int, default=0)
    sub.set_defaults(run=cmd_ripple)

    sub = commands.add_parser("bandwidth", help="-3 dB frequency of the output over the input, from an AC run")
    sub.add_argument("file")
    sub.set_defaults(run=cmd_bandwidth)

    sub = commands.add_parser("fpbw", help="full-power bandwidth from tones in track, one file each")
    sub.add_argument("files", nargs="+")
    sub.add_argument("--frequencies", type=float, nargs="+", required=True)
    sub.add_argument("--periods", type=int, default=2, help="whole periods at each file's end that are read")
    sub.set_defaults(run=cmd_fpbw)

    sub = commands.add_parser("loop", help="phase margins of loops opened by double injection")
    sub.add_argument("files", nargs="+")
    sub.add_argument("--log", help="the deck's ngspice log, which must show no transient operating point")
    sub.set_defaults(run=cmd_loop)

    sub = commands.add_parser("pad", help="test pad 1 us into each long hold against the core's held value")
    sub.add_argument("file")
    sub.add_argument("--read-after", type=float, default=1e-6, help="pad read time after the sampling edge")
    sub.add_argument("--holds", type=int, default=2, help="long holds needed, the zero-input one included")
    sub.add_argument("--zero-band", type=float, default=2e-3, help="largest input of the zero-input hold (V)")
    sub.set_defaults(run=cmd_pad)

    sub = commands.add_parser("model-params", help="the model's parameters from the model bench's runs")
    sub.add_argument("--out", default="model_params.txt")
    sub.add_argument("--step-start", type=float, default=200.1e-9, help="track edge of the settling step")
    sub.add_argument("--pad-step", type=float, default=300e-9)
    sub.add_argument("--pad-settled", type=float, default=700e-9)
    sub.add_argument("--temp", type=float)
    sub.set_defaults(run=cmd_model_params)

    sub = commands.add_parser("model-tone", help="plusargs for the model from a transistor tone run")
    sub.add_argument("file")
    sub.add_argument("--frequency", type=float, default=4.84375e6)
    sub.set_defaults(run=cmd_model_tone)

    sub = commands.add_parser("model-sfdr", help="SFDR of the transistors and of the model, same tone")
    sub.add_argument("file")
    sub.add_argument("model_file")
    sub.add_argument("--noisy", help="held values of the model with its noise, printed apart")
    sub.add_argument("--cycles", type=int, required=True)
    sub.add_argument("--count", type=int, default=128)
    sub.add_argument("--skip", type=int, default=0)
    sub.set_defaults(run=cmd_model_sfdr)

    args = parser.parse_args(argv)
    if getattr(args, "file", None) and not os.path.isabs(args.file):
        args.file = str(_folder() / args.file)
    if getattr(args, "files", None):
        args.files = [path if os.path.isabs(path) else str(_folder() / path) for path in args.files]
    for name in ("model_file", "noisy", "log"):
        if getattr(args, name, None) and not os.path.isabs(getattr(args, name)):
            setattr(args, name, str(_folder() / getattr(args, name)))
    for name in ("cap_file", "noise_file"):
        if getattr(args, name, None) and not os.path.isabs(getattr(args, name)):
            setattr(args, name, str(_folder() / getattr(args, name)))
    try:
        args.run(args)
    except MeasureError as error:
        print(f"Error: {error}")
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
