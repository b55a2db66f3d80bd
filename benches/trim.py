#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from centring import CODES, CentringError, search_kind, typed_code  # noqa: E402
from measure import MeasureError, measure_ac, measure_stage_ac, signoff_environment  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
NULL_DECK = ROOT / "benches" / "trim_null.sp"
FILTER_DECK = ROOT / "benches" / "ac.sp"

# The search aims at stage 2's null at tt and the reset code on the current design, as the
# trim_null deck measures it (stage 3 and the bias extracted, stages 1 and 2 schematic). It must
# be set again whenever a stage or the bias changes.
TARGET_NULL_MHZ = 6.998


class TrimError(Exception):
    pass


# DECKS

def deck_text(template, code, header, netlist):
    # The run's header and netlist stand in for the deck's own copies of the leaf cells.
    lines = template.read_text().splitlines()
    leaf = re.compile(r"^\.include\s+\$ROOT/cells/ppf_(bias|stage\d)\.spice\s*$", re.IGNORECASE)
    kept = [line for line in lines[1:] if not leaf.match(line)]
    body = "\n".join(kept).replace("$ROOT", str(ROOT)).rstrip()
    if not body.lower().endswith("\n.end"):
        raise TrimError(f"{template}: the last line is not .end")
    # ngspice takes the last definition of a parameter, so the code goes after the deck's default.
    body = body[:-len(".end")] + f".param code={code}\n.end"
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", body, ""])


def simulate(template, code, folder, header, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text(deck_text(template, code, header, netlist))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"(?im)^\s*error", result.stdout + result.stderr):
        raise TrimError(f"{deck}: ngspice failed (exit {result.returncode}), see run.log")


# SEARCH

def typed_search_code(corner, temperature, typed=None):
    # A crossing has no row of its own, so the Makefile hands its typed code in as 'typed'.
    if typed is None:
        return typed_code(corner, kind=search_kind(corner, temperature))
    try:
        value = float(typed)
    except ValueError:
        raise TrimError(f"typed code '{typed}' is not a number") from None
    if value != round(value) or not 0 <= value < CODES:
        raise TrimError(f"typed code {value:g} is not a 5-bit code")
    return int(value)


def nearest_code(null_of, target, codes=CODES):
    # The null rises with the code, so bisect for the lowest code at or above the target, then
    # take the nearer of it and the code below.
    probed = {}

    def probe(code):
        probed[code] = null_of(code)
        return probed[code]

    low, high = 0, codes - 1
    if probe(high) < target:
        low = high
    while low < high:
        middle = (low + high) // 2
        if probe(middle) >= target:
            high = middle
        else:
            low = middle + 1
    code = low
    if 0 < low < codes - 1 or (low == codes - 1 and probed[low] >= target):
        above, below = probe(low), probe(low - 1)
        code = low if above - target <= target - below else low - 1

    ordered = sorted(probed)
    for first, second in zip(ordered, ordered[1:]):
        if probed[second] <= probed[first]:
            raise TrimError(f"stage 2 null does not rise from code {first} to {second}: "
                            f"{probed[first]:.4f} to {probed[second]:.4f} MHz")
    return code


def centring_figures(code, nulls, target, filter_figures, typed):
    return {
        "code": code,
        "code_offset": code - typed,
        "null_mhz": nulls[code],
        "null_scale": nulls[code] / target,
        "null_error_pct": 100 * abs(nulls[code] / target - 1),
        "irr_min_db": filter_figures["irr_min_db"],
        "gain_min_db": filter_figures["gain_min_db"],
        "stage_runs": len(nulls),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim search: the code whose stage 2 null is nearest the target, "
                                                 "its value at tt and the reset code.")
    parser.add_argument("--target-mhz", type=float, default=TARGET_NULL_MHZ)
    args = parser.parse_args(argv)

    try:
        folder, header, netlist, corner, temperature = signoff_environment(
            ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP"))
        folder = Path(folder)
        typed = typed_search_code(corner, temperature, os.environ.get("SIGNOFF_TYPED"))

        nulls = {}

        def null_of(code):
            if code not in nulls:
                run = folder / f"null_code{code:02d}"
                simulate(NULL_DECK, code, run, header, netlist)
                nulls[code] = measure_stage_ac(run / "stage2_ac.dat")["null_mhz"]
            return nulls[code]

        code = nearest_code(null_of, args.target_mhz)
        run = folder / f"filter_code{code:02d}"
        simulate(FILTER_DECK, code, run, header, netlist)
        figures = measure_ac(run)
    except (TrimError, CentringError, MeasureError, FloatingPointError, OSError) as error:
        print(f"trim.py: error: {error}", file=sys.stderr)
        return 1

    for searched in sorted(nulls):
        print(f"# code {searched:2d}: stage 2 null {nulls[searched]:.4f} MHz", file=sys.stderr)
    for name, value in centring_figures(code, nulls, args.target_mhz, figures, typed).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    with np.errstate(all="raise", under="ignore"):
        sys.exit(main())
