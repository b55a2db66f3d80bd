#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import BAND_HIGH, BAND_LOW  # noqa: E402

BAND_POINTS = 161
STAGES = (1, 2, 3)
REFERENCE = "tt"
SEARCH = ((2.5e6, 5.0e6), (5.0e6, 9.5e6), (9.0e6, 18.0e6))
COARSE_POINTS = 36
FINE_POINTS = 21
FINE_SPAN = 1.03


class PoleError(Exception):
    pass


# IDEAL CASCADE

def rejection_db(poles, frequency):
    # Each first-order stage passes the wanted sequence by (wp + w) and the image by |wp - w|.
    # poles (..., stages), frequency (points,) -> (..., points)
    pole = np.asarray(poles, dtype=float)[..., :, None]
    frequency = np.asarray(frequency, dtype=float)
    per_stage = 20 * np.log10((pole + frequency) / np.maximum(np.abs(pole - frequency), 1e-300))
    return per_stage.sum(axis=-2)


def worst_band_db(poles, ratios, frequency):
    # poles (..., stages), ratios (corners, stages) -> worst over the corners and the band
    poles = np.asarray(poles, dtype=float)
    figures = [rejection_db(poles * np.asarray(ratio, dtype=float), frequency).min(axis=-1)
               for ratio in ratios]
    return np.min(figures, axis=0)


def place(ratios, stages=len(STAGES), search=SEARCH, held=None):
    # held maps a stage index (0 for stage 1) to a pole that stays where it is
    held = dict(held or {})
    frequency = np.linspace(BAND_LOW, BAND_HIGH, BAND_POINTS)
    ratios = np.asarray(ratios, dtype=float)
    axes = [np.array([held[index]], dtype=float) if index in held else np.geomspace(low, high, COARSE_POINTS)
            for index, (low, high) in enumerate(search[:stages])]
    best = None
    refined = False
    for _ in range(4):
        grid = np.stack(np.meshgrid(*axes, indexing="ij"), axis=-1).reshape(-1, stages)
        figures = np.concatenate([worst_band_db(chunk, ratios, frequency)
                                  for chunk in np.array_split(grid, max(1, grid.shape[0] // 4000))])
        index = int(np.argmax(figures))
        best = (grid[index], figures[index])
        span = FINE_SPAN if refined else 1.1
        refined = True
        axes = [np.array([pole]) if index in held else np.geomspace(pole / span, pole * span, FINE_POINTS)
                for index, pole in enumerate(best[0])]
    return best[0], float(best[1])


# MEASURED NULLS

def read_nulls(folders):
    runs = {}
    logs = []
    for folder in map(Path, folders):
        if not folder.is_dir():
            raise PoleError(f"{folder}: no such run folder")
        found = sorted(folder.glob("*/post.log"))
        if not found:
            raise PoleError(f"{folder}: no run with a post.log")
        logs += found
    for log in logs:
        figures = {}
        for number, line in enumerate(log.read_text().splitlines(), start=1):
            if not line.strip():
                continue
            name, equals, value = line.partition("=")
            if not equals:
                raise PoleError(f"{log}: line {number}: not 'name = number'")
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                raise PoleError(f"{log}: line {number}: '{value.strip()}' is not a number") from None
        nulls = []
        for stage in STAGES:
            key = f"null_mhz_s{stage}"
            if key not in figures:
                raise PoleError(f"{log}: {key} missing")
            if not figures[key] > 0:
                raise PoleError(f"{log}: {key} is {figures[key]}, not a frequency")
            nulls.append(figures[key] * 1e6)
        # the AC-only setting, the code and the mode are no part of the case's name
        name = re.sub(r"_tran_0(\.0*)?(?=_|$)", "", log.parent.name)
        name = re.sub(r"_(code|mode)_\d+(\.0*)?(?=_|$)", "", name)
        if name in runs:
            raise PoleError(f"{log}: a second run named {name}")
        runs[name] = np.array(nulls)
    if REFERENCE not in runs:
        raise PoleError(f"no '{REFERENCE}' run among {', '.join(runs)}")
    return runs


def main(argv=None):
    parser = argparse.ArgumentParser(description="Place the stage poles for the worst measured corner.")
    parser.add_argument("folders", nargs="+", help="folders of stage bench runs, one a corner (spec/stage)")
    parser.add_argument("--hold", type=int, action="append", default=[], choices=STAGES, metavar="STAGE",
                        help="keep this stage's pole at its measured tt null (repeatable)")
    args = parser.parse_args(argv)
    try:
        runs = read_nulls(args.folders)
    except PoleError as error:
        print(f"poles.py: error: {error}", file=sys.stderr)
        return 1

    reference = runs[REFERENCE]
    names = sorted(runs)
    ratios = np.array([runs[name] / reference for name in names])
    frequency = np.linspace(BAND_LOW, BAND_HIGH, BAND_POINTS)
    held = {STAGES.index(stage): reference[STAGES.index(stage)] for stage in args.hold}
    poles, figure = place(ratios, held=held)

    print("run                     " + "".join(f"  null s{stage} / tt" for stage in STAGES)
          + "   now dB   placed dB")
    for name, ratio in zip(names, ratios):
        now = worst_band_db(reference, [ratio], frequency)
        placed = worst_band_db(poles, [ratio], frequency)
        print(f"{name:24s}" + "".join(f"{value:14.3f}" for value in ratio) + f"{now:9.2f}{placed:12.2f}")
    print()
    for stage, now, new in zip(STAGES, reference, poles):
        note = ", held" if stage in args.hold else ""
        print(f"stage {stage}: null {now / 1e6:.3f} MHz at tt, place at {new / 1e6:.3f} MHz "
              f"(scale {new / now:.4f}{note})")
    print(f"worst = {figure:.2f} dB over {len(names)} runs, ideal first-order stages")
    return 0


if __name__ == "__main__":
    sys.exit(main())
