"""Figures of the anitrak benches from the files that their decks write, printed as name = value."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import MeasureError, loop, noise, settling, spectrum, waveform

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


def cmd_sfdr(args):
    data = waveform.read_wrdata(args.file, ["clk", "out"])
    _, held = held_values(data["x"], data["clk"], data["out"], _vdd(args), args.skip)
    if held.size < args.count:
        raise MeasureError(f"{held.size} held values, {args.count} needed")
    record = held[:args.count]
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
    after = t >= args.start
    print(f"xcm_min_v = {data['xcm'][after].min():.4f}")
    print(f"xcm_max_v = {data['xcm'][after].max():.4f}")


def cmd_noise(args):
    data = waveform.read_wrdata(args.file, ["density"])
    track = noise.integrated_rms(data["x"], data["density"], args.fmax)
    track_low = noise.integrated_rms(data["x"], data["density"], LOW_BAND)
    cap = waveform.read_wrdata(args.cap_file, ["current"], min_rows=1)
    frequency, current = cap["x"][0], cap["current"][0]
    if not frequency > 0:
        raise MeasureError("the capacitance file has no frequency")
    capacitance = current / (2 * np.pi * frequency * args.cap_volts)
    celsius = args.temp if args.temp is not None else float(os.environ.get("SIGNOFF_TEMP", "nan"))
    hold = noise.ktc_differential(capacitance, celsius)
    print(f"density_10m_nv = {1e9 * noise.density_at(data['x'], data['density'], 10e6):.3f}")
    print(f"track_200m_uv = {1e6 * track_low:.3f}")
    print(f"track_uv = {1e6 * track:.3f}")
    print(f"ch_pf = {1e12 * capacitance:.4f}")
    print(f"ktc_uv = {1e6 * hold:.3f}")
    print(f"noise_uv = {1e6 * noise.total(track, hold):.3f}")


def cmd_loop(args):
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


def cmd_pad(args):
    vdd = _vdd(args)
    data = waveform.read_wrdata(args.file, ["freeze", "pad", "core"])
    starts = waveform.crossings(data["x"], data["freeze"], vdd / 2, rising=True)
    if starts.size < 2:
        raise MeasureError(f"{starts.size} long holds, two or more needed (one at zero input)")
    reads = starts + args.read_after
    error = waveform.value_at(data["x"], data["pad"], reads) - waveform.value_at(data["x"], data["core"], reads)
    core = waveform.value_at(data["x"], data["core"], reads)
    # the first long hold is taken at zero input, and gives the static offset of the test path
    offset, rest = error[0] + 0.0, error[1:]
    print(f"offset_mv = {1e3 * offset:.4f}")
    print(f"held_span_v = {core[1:].max() - core[1:].min():.4f}")
    print(f"pad_err_mv = {1e3 * abs(waveform.worst(rest - offset)):.4f}")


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
    sub.set_defaults(run=cmd_settle)

    sub = commands.add_parser("noise", help="track noise integrated, plus the hold kT/C")
    sub.add_argument("file")
    sub.add_argument("--cap-file", required=True)
    sub.add_argument("--cap-volts", type=float, default=1.0)
    sub.add_argument("--fmax", type=float, default=1e9)
    sub.add_argument("--temp", type=float)
    sub.set_defaults(run=cmd_noise)

    sub = commands.add_parser("loop", help="phase margins of loops opened by double injection")
    sub.add_argument("files", nargs="+")
    sub.set_defaults(run=cmd_loop)

    sub = commands.add_parser("pad", help="test pad against the core at each long hold")
    sub.add_argument("file")
    sub.add_argument("--read-after", type=float, default=1e-6)
    sub.set_defaults(run=cmd_pad)

    args = parser.parse_args(argv)
    if getattr(args, "file", None) and not os.path.isabs(args.file):
        args.file = str(_folder() / args.file)
    if getattr(args, "files", None):
        args.files = [path if os.path.isabs(path) else str(_folder() / path) for path in args.files]
    if getattr(args, "cap_file", None) and not os.path.isabs(args.cap_file):
        args.cap_file = str(_folder() / args.cap_file)
    try:
        args.run(args)
    except MeasureError as error:
        print(f"Error: {error}")
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
