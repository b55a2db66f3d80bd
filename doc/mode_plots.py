#!/usr/bin/env python3
"""Writes the datasheet's curve of both modes at tt from a `make mode-plots` run (stage 3 and the bias extracted)."""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.ticker import NullFormatter

from plots import response

# run folder of each curve under spec/ac_mode, and its label
CURVES = (
    ("tt_code_17.0_mode_0.0", "tt, default mode"),
    ("tt_code_17.0_mode_1.0", "tt, high-rejection mode"),
    ("ss_cold_code_30.0_mode_1.0", "ss_cold, mode, code 30 (found at 27 C)"),
    ("ff_hot_code_1.0_mode_1.0", "ff_hot, mode, code 1 (found at 27 C)"),
    ("ss_cold_code_17.0_mode_1.0", "ss_cold, mode, untrimmed"),
    ("ff_hot_code_17.0_mode_1.0", "ff_hot, mode, untrimmed"),
)


def main(run_folder, out_folder):
    figure, axis = plt.subplots(figsize=(6, 4))
    for name, label in CURVES:
        found = sorted(Path(run_folder).glob(f"*/spec/ac_mode/{name}"))
        if len(found) != 1:
            raise SystemExit(f"mode_plots.py: {len(found)} runs named {name} under {run_folder}")
        frequency, rejection, _ = response(found[0])
        style = ":" if "untrimmed" in label else "-"
        axis.plot(frequency / 1e6, rejection, style, label=label)
    for level in (35, 42):
        axis.axhline(level, color="k", linestyle="--", linewidth=0.8)
    axis.axvspan(4, 12, color="0.9", zorder=0)
    axis.set_xscale("log")
    axis.set_xlim(2, 20)
    axis.set_xticks([2, 4, 8, 12, 20])
    axis.set_xticklabels(["2", "4", "8", "12", "20"])
    axis.xaxis.set_minor_formatter(NullFormatter())
    axis.set_ylim(20, 70)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("image rejection (dB)")
    axis.set_title("ppf, ac bench, stage 3 and bias extracted")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(Path(out_folder) / "ppf_mode.png", dpi=90)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
