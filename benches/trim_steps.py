#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from centring import CODES, RESET_CODE  # noqa: E402
from measure import MeasureError, measure_null  # noqa: E402

# Every step within this share of the mean step
STEP_SPREAD = 0.10

RUN_NAME = re.compile(r"^(?P<corner>[a-z_]+)_code_(?P<code>\d+)\.0$")


class StepError(Exception):
    pass


def runs(folder, corner):
    """The trim_null run folders of one corner, by code."""
    found = {}
    for run in Path(folder).iterdir():
        match = RUN_NAME.match(run.name)
        if match and match["corner"] == corner:
            found[int(match["code"])] = run
    if sorted(found) != list(range(CODES)):
        raise StepError(f"{folder}: {corner} has codes {sorted(found)}, expected 0 to {CODES - 1}")
    return [found[code] for code in range(CODES)]


def corners(folder):
    names = {RUN_NAME.match(run.name)["corner"] for run in Path(folder).iterdir()
             if RUN_NAME.match(run.name)}
    if not names:
        raise StepError(f"{folder}: no trim_null runs")
    return sorted(names)


def step_figures(nulls):
    # The poles go as about 1/R_bias, so the null at the reset code over the null at a code is
    # close to linear in R_bias, and its steps are compared with their mean.
    scale = [nulls[RESET_CODE] / null for null in nulls]
    steps = [scale[code] - scale[code + 1] for code in range(len(scale) - 1)]
    mean = sum(steps) / len(steps)
    if mean <= 0:
        raise StepError("the null does not rise with the code")
    ratios = [step / mean for step in steps]
    return {
        "step_mean": mean,
        "step_min": min(ratios),
        "step_min_code": ratios.index(min(ratios)),
        "step_max": max(ratios),
        "step_max_code": ratios.index(max(ratios)),
        "monotonic": all(step > 0 for step in steps),
        "pole_scale_low": nulls[0] / nulls[RESET_CODE],
        "pole_scale_high": nulls[-1] / nulls[RESET_CODE],
    }


def within(figures):
    return (figures["monotonic"] and figures["step_min"] >= 1 - STEP_SPREAD
            and figures["step_max"] <= 1 + STEP_SPREAD)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Steps of the pole trim from a trim_null sweep over every code.")
    parser.add_argument("folder", help="the sweep's trim_null folder (RUN/spec/trim_null)")
    args = parser.parse_args(argv)

    try:
        results = {}
        for corner in corners(args.folder):
            nulls = [measure_null(run)["null_mhz"] for run in runs(args.folder, corner)]
            results[corner] = step_figures(nulls)
    except (StepError, MeasureError, OSError) as error:
        print(f"trim_steps.py: error: {error}", file=sys.stderr)
        return 1

    for corner, figures in results.items():
        print(f"{corner}: mean step {figures['step_mean']:.5f} of the reset value, "
              f"least {figures['step_min']:.3f} ({figures['step_min_code']} to {figures['step_min_code'] + 1}), "
              f"largest {figures['step_max']:.3f} ({figures['step_max_code']} to {figures['step_max_code'] + 1}) "
              f"of the mean, {'monotonic' if figures['monotonic'] else 'NOT monotonic'}, "
              f"pole scale {figures['pole_scale_low']:.4f} to {figures['pole_scale_high']:.4f}")
    failed = [corner for corner, figures in results.items() if not within(figures)]
    if failed:
        print(f"trim_steps.py: steps outside {STEP_SPREAD:.0%} of their mean at {', '.join(failed)}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
