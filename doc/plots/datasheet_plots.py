"""Plots of `make datasheet` from its run folder, and the statistics of the rejection samples."""

import argparse
import statistics
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from anitrak_measure import waveform  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")


def figures(log):
    """name = value lines of a post-processing log."""
    if not log.is_file():
        sys.exit(f"{log}: no such file")
    values = {}
    for line in log.read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            try:
                values[name.strip()] = float(value)
            except ValueError:
                sys.exit(f"{log}: cannot read '{line}'")
            if not np.isfinite(values[name.strip()]):
                sys.exit(f"{log}: '{line}' is not a number")
    return values


def summary(values):
    """(median, worst) of rejection figures in dB, where the least negative is the worst."""
    values = list(values)
    if not values:
        sys.exit("no figures to summarise")
    return statistics.median(values), max(values)


def least_bandwidth(edges):
    """The corner of the least bandwidth, from {corner: MHz}."""
    if not edges:
        sys.exit("no bandwidth to compare")
    return min(edges, key=edges.get)


def response(folder, corner):
    data = waveform.read_wrdata(folder / "spec" / "ds_bandwidth" / corner / "bandwidth.txt",
                                ["out_re", "out_im", "pin_re", "pin_im", "source_re", "source_im"])
    transfer = (data["out_re"] + 1j * data["out_im"]) / (data["pin_re"] + 1j * data["pin_im"])
    return data["x"], transfer


def rejection(folder, bench, name):
    """Per tone and for the worse tone: the nominal figure at tt and the sorted figures of the samples."""
    runs = sorted(path.parent for path in (folder / "spec" / bench).glob("*/post.log"))
    nominal = [run for run in runs if run.name == "tt"]
    samples = [run for run in runs if "sample" in run.name]
    if len(nominal) != 1 or not samples:
        sys.exit(f"{bench}: {len(nominal)} nominal runs at tt and {len(samples)} samples in {folder}")
    table = {}
    for tone, figure in figures(nominal[0] / "post.log").items():
        values = []
        for run in samples:
            printed = figures(run / "post.log")
            if tone not in printed:
                sys.exit(f"{run / 'post.log'} has no {tone}")
            values.append(printed[tone])
        table[tone] = (figure, sorted(values))
    return table


def tone_label(key):
    """psrr_100k_db reads PSRR 100 kHz, cmrr_9m9_db reads CMRR 9.9 MHz."""
    name, code = key.removesuffix("_db").split("_")
    letter, unit = ("k", "kHz") if "k" in code else ("m", "MHz")
    return f"{name.upper()} {code.replace(letter, '.').rstrip('.')} {unit}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="signoff's out folder of corners/anitrak_datasheet.toml")
    parser.add_argument("plots", help="folder of the PNG files")
    args = parser.parse_args()
    folder, plots = Path(args.run), Path(args.plots)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # frequency response at tt and at the corner of least bandwidth
    edges = {corner: figures(folder / "spec" / "ds_bandwidth" / corner / "post.log")["bandwidth_mhz"]
             for corner in CORNERS}
    worst = least_bandwidth(edges)
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 4.4), sharex=True)
    for corner in dict.fromkeys(("tt", worst)):
        frequency, transfer = response(folder, corner)
        label = f"{corner}, -3 dB at {edges[corner]:.0f} MHz"
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(transfer)), label=label)
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(transfer))), label=corner)
    magnitude.set_ylim(-25, 3)
    magnitude.set_ylabel("gain (dB)")
    magnitude.legend(fontsize=8)
    magnitude.grid(True, which="both", alpha=0.3)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.grid(True, which="both", alpha=0.3)
    magnitude.set_title(f"Track-mode response, output over input at the pins, {' and '.join(dict.fromkeys(('tt', worst)))}, "
                        "core extracted", fontsize=9)
    figure.tight_layout()
    figure.savefig(plots / "track_response.png", dpi=90)

    # rejection of the mismatch samples at tt
    figure, axis = plt.subplots(figsize=(6, 3.4))
    labels = []
    for bench, name in (("ds_psrr", "psrr"), ("ds_cmrr", "cmrr")):
        for tone, (nominal, values) in rejection(folder, bench, name).items():
            median, worst_value = summary(values)
            print(f"{tone}: nominal {nominal:.1f} dB, median {median:.1f} dB, "
                  f"worst {worst_value:.1f} dB of {len(values)} samples")
            if tone == f"{name}_db":
                continue
            position = len(labels)
            axis.plot(np.full(len(values), position), values, "o", color="C0", alpha=0.6,
                      label="mismatch samples" if position == 0 else None)
            axis.plot(position, nominal, "x", color="C3", markersize=9, label="nominal" if position == 0 else None)
            labels.append(tone_label(tone))
    axis.set_xticks(range(len(labels)), labels)
    axis.set_xlim(-0.5, len(labels) - 0.5)
    axis.set_ylabel("output over disturbance (dB)")
    axis.grid(True, axis="y", alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title("Rejection into the held output, tt, core extracted", fontsize=9)
    figure.tight_layout()
    figure.savefig(plots / "rejection.png", dpi=90)


if __name__ == "__main__":
    main()
