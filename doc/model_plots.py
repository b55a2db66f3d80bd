#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "design")]
import measure  # noqa: E402
import mismatch_summary  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLORS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
ROW_LIMIT = 35
MISMATCH_LIMIT = 32
FIRST_SAMPLES = 20


def curve(folder, name, column):
    frequency, columns = measure.read_table(folder / name, "frequency", real_names=(column,))
    return frequency / 1e6, columns[column]


def plot_corners(runs, output):
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        folder = runs / corner
        model = curve(folder, "model_curve.dat", "model_db")
        transistors = curve(folder, "filter_curve.dat", "filter_db")
        axes.plot(*transistors, color=COLORS[corner], linewidth=2.2, alpha=0.45, label=f"{corner}, transistors")
        axes.plot(*model, color=COLORS[corner], linewidth=1.0, linestyle="--", label=f"{corner}, model")
    axes.axhline(ROW_LIMIT, color="black", linewidth=0.8)
    axes.set_xlim(4, 12)
    axes.set_ylim(20, 70)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Image rejection (dB)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=3, loc="lower center")
    figure.tight_layout()
    figure.savefig(output, dpi=110)
    plt.close(figure)


def plot_mismatch(run, values, output):
    _, columns = measure.read_table(run / "model_mismatch.dat", "draw", real_names=("worst_db",))
    model = columns["worst_db"]
    samples = mismatch_summary.read_samples(values)
    transistors = np.array(list(samples.values()))
    first = [samples[number] for number in range(1, FIRST_SAMPLES + 1) if number in samples]
    if len(first) != FIRST_SAMPLES:
        raise SystemExit(f"{values}: samples 1 to {FIRST_SAMPLES} are not all there")

    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    bins = np.arange(np.floor(min(model.min(), transistors.min())), np.ceil(max(model.max(), transistors.max())) + 0.25, 0.25)
    axes.hist(model, bins=bins, density=True, alpha=0.5, label=f"model, {model.size} draws")
    axes.hist(transistors, bins=bins, density=True, histtype="step", linewidth=1.5, color="black",
              label=f"transistors, {transistors.size} samples")
    axes.axvline(min(first), color="tab:red", linestyle="--", label=f"worst of the first {FIRST_SAMPLES}")
    axes.axvline(MISMATCH_LIMIT, color="black", linewidth=0.8)
    axes.set_xlabel("Worst image rejection over 4 to 12 MHz (dB)")
    axes.set_ylabel("Density (1/dB)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=110)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Draw the model's plots for the datasheet.")
    parser.add_argument("runs", type=Path, help="run folder of the model bench with one folder a corner")
    parser.add_argument("mismatch_run", type=Path, help="model bench run at tt on the schematic")
    parser.add_argument("values", type=Path, help="values.csv of the 300 ac samples on the schematic")
    parser.add_argument("out", type=Path)
    args = parser.parse_args()
    if not args.values.is_file():
        raise SystemExit(f"{args.values}: missing; 'make mismatch' writes it (300 ac samples at tt on the schematic)")
    try:
        plot_corners(args.runs, args.out / "model_corners.png")
        plot_mismatch(args.mismatch_run, args.values, args.out / "model_mismatch.png")
    except (measure.MeasureError, mismatch_summary.SummaryError) as error:
        raise SystemExit(f"model_plots.py: error: {error}") from None


if __name__ == "__main__":
    main()
