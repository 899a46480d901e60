"""Records too long for CI, made with the model at tt: SFDR across the first Nyquist zone with transistor
points from the sfdr deck, and a long spectrum. Writes build/records/*.csv and the datasheet's plots."""

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from anitrak_measure import spectrum, waveform  # noqa: E402
from anitrak_measure.__main__ import held_values  # noqa: E402

SAMPLE_RATE = 20e6
COUNT = 128
SKIP = 4
# 16 coherent tones across the first Nyquist zone, odd cycle counts in 128 samples
MODEL_CYCLES = (3, 7, 11, 15, 19, 23, 27, 31, 35, 39, 43, 47, 51, 55, 59, 63)
TRANSISTOR_CYCLES = (15, 47, 63)
LONG_COUNT, LONG_CYCLES = 4096, 993
IVERILOG = os.environ.get("IVERILOG", "/usr/local/bin/iverilog")


def run(command, **kwargs):
    result = subprocess.run(command, capture_output=True, text=True, **kwargs)
    if result.returncode != 0:
        sys.exit(f"failed: {' '.join(map(str, command))}\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return result.stdout


def model_parameters(out):
    """The model bench at tt, whose block runs give the parameters and whose tone gives one point."""
    folder = out / "model" / "spec" / "model" / "tt"
    if not (folder / "model_params.txt").exists():
        run(["signoff", "sim", "signoff/anitrak.toml", "model", "--corner", "tt", "--out", str(out / "model")],
            cwd=ROOT)
    return folder


def transistor_point(out, cycles):
    folder = out / f"sfdr_{cycles}"
    frequency = cycles * SAMPLE_RATE / COUNT
    def data_file():
        found = [path for path in folder.glob("spec/sfdr/tt*/sfdr.txt") if "sample" not in path.parent.name]
        return found[0] if len(found) == 1 else None

    if data_file() is None:
        # the bench's own post counts 31 cycles, so its figure is not used here
        subprocess.run(["signoff", "sim", "signoff/anitrak.toml", "sfdr", "--corner", "tt",
                        "--samples", "0", "--at", f"fin={frequency:.9g}", "--out", str(folder)],
                       cwd=ROOT, capture_output=True)
    if data_file() is None:
        sys.exit(f"the sfdr deck at {frequency / 1e6} MHz wrote no data in {folder}")
    data = waveform.read_wrdata(str(data_file()), ["clk", "out"])
    _, held = held_values(data["x"], data["clk"], data["out"], 1.8, SKIP)
    return spectrum.sfdr(held[:COUNT], cycles)[0]


def model_run(vvp, params, out_file, frequency, periods, quiet):
    arguments = ["vvp", "-n", str(vvp), f"+anitrak_params={params}", "+anitrak_seed=1",
                 f"+frequency_mhz={frequency / 1e6:.9g}", f"+periods={periods}", f"+out={out_file}"]
    if quiet:
        quiet_params = out_file.with_suffix(".params")
        quiet_params.write_text(Path(params).read_text() + "noise_v = 0\n")
        arguments[3] = f"+anitrak_params={quiet_params}"
    run(arguments)
    return np.loadtxt(out_file, ndmin=2)[:, 1]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/records")
    parser.add_argument("--plots", default="doc/plots")
    args = parser.parse_args()
    out = (ROOT / args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)

    folder = model_parameters(out)
    params = folder / "model_params.txt"
    vvp = out / "model_tb.vvp"
    run([IVERILOG, "-g2012", "-o", str(vvp), str(ROOT / "model/anitrak_model.sv"),
         str(ROOT / "benches/model/model_tb.sv")])

    # transistor points, one ngspice run a worker
    with ThreadPoolExecutor(max_workers=3) as pool:
        points = dict(zip(TRANSISTOR_CYCLES, pool.map(lambda c: transistor_point(out, c), TRANSISTOR_CYCLES)))
    bench = run([sys.executable, "-m", "anitrak_measure", "--vdd", "1.8", "model-sfdr", "sfdr.txt",
                 "model_held_quiet.txt", "--cycles", "31", "--skip", str(SKIP)],
                env={**os.environ, "SIGNOFF_DIR": str(folder), "PYTHONPATH": str(ROOT)})
    figures = dict(line.split(" = ") for line in bench.splitlines() if " = " in line)
    points[31] = float(figures["sfdr_transistors_dbc"])

    # model across the zone, with and without its noise
    rows = []
    for cycles in MODEL_CYCLES:
        frequency = cycles * SAMPLE_RATE / COUNT
        quiet = model_run(vvp, params, out / f"model_{cycles}_quiet.txt", frequency, COUNT + SKIP + 4, True)
        noisy = model_run(vvp, params, out / f"model_{cycles}.txt", frequency, COUNT + SKIP + 4, False)
        rows.append((frequency / 1e6, spectrum.sfdr(quiet[SKIP:SKIP + COUNT], cycles)[0],
                     spectrum.sfdr(noisy[SKIP:SKIP + COUNT], cycles)[0], points.get(cycles, np.nan)))
    table = np.array(rows)
    np.savetxt(out / "sfdr_vs_frequency.csv", table, fmt="%.5f", delimiter=",",
               header="frequency_mhz,model_quiet_dbc,model_noise_dbc,transistors_dbc")

    # long spectrum with the model's noise
    frequency = LONG_CYCLES * SAMPLE_RATE / LONG_COUNT
    long_record = model_run(vvp, params, out / "model_long.txt", frequency, LONG_COUNT + SKIP + 4, False)
    long_record = long_record[SKIP:SKIP + LONG_COUNT]
    long_sfdr, long_spur = spectrum.sfdr(long_record, LONG_CYCLES)
    power = np.abs(np.fft.rfft(long_record - long_record.mean()) / (LONG_COUNT / 2)) ** 2
    signal = power[LONG_CYCLES]
    harmonics = {(k * LONG_CYCLES) % LONG_COUNT for k in range(2, 8)}
    harmonics = {min(b, LONG_COUNT - b) for b in harmonics}
    noise_bins = [b for b in range(1, power.size) if b != LONG_CYCLES and b not in harmonics]
    snr = 10 * np.log10(signal / power[noise_bins].sum())
    with open(out / "long_spectrum.txt", "w") as file:
        file.write(f"frequency_mhz = {frequency / 1e6:.9g}\nsamples = {LONG_COUNT}\n"
                   f"sfdr_dbc = {long_sfdr:.2f}\nspur_bin = {long_spur}\nsnr_db = {snr:.2f}\n")

    plot(table, long_record, frequency, ROOT / args.plots)
    plot_bench_runs(folder, ROOT / args.plots)
    print(open(out / "long_spectrum.txt").read())
    for row in table:
        print("  ".join(f"{value:8.3f}" for value in row))


def plot(table, long_record, frequency, plots):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plots.mkdir(parents=True, exist_ok=True)
    figure, axis = plt.subplots(figsize=(6, 3.6))
    axis.plot(table[:, 0], table[:, 1], "o-", label="model, noise off")
    axis.plot(table[:, 0], table[:, 2], "s--", label="model with its noise")
    measured = ~np.isnan(table[:, 3])
    axis.plot(table[measured, 0], table[measured, 3], "kD", label="transistors, core extracted")
    axis.axhline(60, color="r", lw=0.8)
    axis.set_xlabel("input frequency (MHz)")
    axis.set_ylabel("SFDR (dBc), 128 held samples")
    axis.set_title("SFDR across the first Nyquist zone, tt 1.8 V 27 C")
    axis.grid(True, alpha=0.4)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(plots / "sfdr_vs_frequency.png", dpi=90)

    figure, axis = plt.subplots(figsize=(6, 3.6))
    spectrum_db = 20 * np.log10(np.abs(np.fft.rfft(long_record))
                                / (long_record.size / 2) / 0.5 + 1e-15)
    bins = np.arange(spectrum_db.size) * SAMPLE_RATE / long_record.size / 1e6
    axis.plot(bins, spectrum_db, lw=0.6)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dBFS")
    axis.set_title(f"Model at tt, {long_record.size} held samples, {frequency / 1e6:.4f} MHz")
    axis.set_ylim(-140, 5)
    axis.grid(True, alpha=0.4)
    figure.tight_layout()
    figure.savefig(plots / "long_spectrum.png", dpi=90)


def plot_bench_runs(folder, plots):
    """Spectrum, settling and noise density of the transistors, from the model bench's runs at tt."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    data = waveform.read_wrdata(str(folder / "sfdr.txt"), ["clk", "vin", "out"])
    _, held = held_values(data["x"], data["clk"], data["out"], 1.8, SKIP)
    record = held[:COUNT]
    level = 20 * np.log10(np.abs(np.fft.rfft(record)) / (COUNT / 2) / 0.5 + 1e-15)
    figure, axis = plt.subplots(figsize=(6, 3.6))
    axis.stem(np.arange(level.size) * SAMPLE_RATE / COUNT / 1e6, level, bottom=-140, markerfmt=" ")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dBFS")
    axis.set_ylim(-140, 5)
    axis.set_title("Transistors, core extracted, 128 held samples of 4.84375 MHz, tt")
    axis.grid(True, alpha=0.4)
    figure.tight_layout()
    figure.savefig(plots / "spectrum_4m84.png", dpi=90)

    step = waveform.read_wrdata(str(folder / "settle.txt"), ["out", "xcm"])
    window = (step["x"] > 190e-9) & (step["x"] < 240e-9)
    final = step["out"][(step["x"] > 300e-9)].mean()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.4), sharex=True)
    top.plot(step["x"][window] * 1e9, step["out"][window])
    top.set_ylabel("output (V)")
    top.set_title("1 V step, track from 200 ns, tt, core extracted")
    error = np.abs(step["out"][window] - final) + 1e-7
    bottom.semilogy(step["x"][window] * 1e9, error * 1e3)
    bottom.axhline(1.0, color="r", lw=0.8)
    bottom.set_ylabel("|error| (mV)")
    bottom.set_xlabel("time (ns)")
    for axis in (top, bottom):
        axis.grid(True, alpha=0.4)
    figure.tight_layout()
    figure.savefig(plots / "settling.png", dpi=90)

    density = waveform.read_wrdata(str(folder / "noise.txt"), ["density"])
    figure, axis = plt.subplots(figsize=(6, 3.6))
    axis.loglog(density["x"], density["density"] * 1e9)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/rtHz), differential")
    axis.set_title("Track-mode output noise density (.noise), tt, core extracted")
    axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(plots / "noise_density.png", dpi=90)


if __name__ == "__main__":
    main()
