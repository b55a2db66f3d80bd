#!/usr/bin/env python3
"""Writes the datasheet's curves from a `make plots` run of the ac bench (stage 3 and the bias extracted)."""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")


def response(folder):
    columns = {}
    for run in ("wanted", "image"):
        frequency, columns[run] = measure.read_table(folder / f"ac_{run}.dat", "frequency",
                                                     complex_names=("in_i", "in_q", "out_i", "out_q"))
    wanted, image = columns["wanted"], columns["image"]
    rejection = np.minimum(abs(wanted["out_i"]) / abs(image["out_i"]), abs(wanted["out_q"]) / abs(image["out_q"]))
    gain = np.minimum(abs(wanted["out_i"] / wanted["in_i"]), abs(wanted["out_q"] / wanted["in_q"]))
    return frequency, 20 * np.log10(rejection), 20 * np.log10(gain)


def main(run_folder, out_folder):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    for corner in CORNERS:
        folder = Path(run_folder) / "spec" / "ac" / corner
        frequency, rejection, gain = response(folder)
        top.plot(frequency / 1e6, rejection, label=corner)
        bottom.plot(frequency / 1e6, gain, label=corner)
    top.axhline(35, color="k", linestyle="--", linewidth=0.8)
    top.set_ylabel("image rejection (dB)")
    top.legend()
    bottom.axhline(0, color="k", linestyle="--", linewidth=0.8)
    bottom.set_ylabel("wanted gain (dB)")
    bottom.set_xlabel("frequency (MHz)")
    bottom.set_xscale("log")
    bottom.set_xlim(1, 30)
    bottom.set_xticks([1, 2, 4, 8, 12, 20, 30])
    bottom.set_xticklabels(["1", "2", "4", "8", "12", "20", "30"])
    top.set_ylim(0, 70)
    top.set_title("ppf, ac bench, stages 1 and 2 schematic, stage 3 and bias extracted")
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(Path(out_folder) / "ppf_ac.png", dpi=90)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
