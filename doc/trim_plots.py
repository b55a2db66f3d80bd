#!/usr/bin/env python3
"""Writes the datasheet's trim curves from a `make trim-codes` run (stage 3 and the bias extracted)."""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
from centring import RESET_CODE  # noqa: E402
from trim_steps import runs  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")


def main(trim_folder, out_folder):
    trim_folder = Path(trim_folder)
    nulls = [measure.measure_null(run)["null_mhz"] for run in runs(trim_folder / "null/spec/trim_null", "tt")]
    scale = [null / nulls[RESET_CODE] for null in nulls]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 6), sharex=True)
    top.plot(range(32), scale, "o-", markersize=3)
    top.axhline(1, color="k", linewidth=0.6)
    top.axvline(RESET_CODE, color="k", linestyle="--", linewidth=0.6)
    top.set_ylabel("stage 2 null / null at code 17")
    top.set_title("pole scale at tt (trim_null bench) and 35 dB band (ac bench)")

    for corner in CORNERS:
        band = [measure.measure_band(run) for run in runs(trim_folder / "band/spec/band", corner)]
        line, = bottom.plot(range(32), [edge["band_high_mhz"] for edge in band], "o-", markersize=3, label=corner)
        bottom.plot(range(32), [edge["band_low_mhz"] for edge in band], "o-", markersize=3, color=line.get_color())
    for edge in (4, 12):
        bottom.axhline(edge, color="k", linestyle="--", linewidth=0.6)
    bottom.set_yscale("log")
    bottom.set_yticks([2, 3, 4, 6, 8, 12, 16, 20, 30])
    bottom.set_yticklabels(["2", "3", "4", "6", "8", "12", "16", "20", "30"])
    bottom.set_ylabel("35 dB band edges (MHz)")
    bottom.set_xlabel("trim code")
    bottom.legend(loc="center left")
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(Path(out_folder) / "ppf_trim.png", dpi=90)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
