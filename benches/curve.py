#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from centring import RESET_CODE  # noqa: E402
from measure import MeasureError, db, measure_ac, read_sequence_runs, signoff_environment  # noqa: E402
from trim import FILTER_DECK, TrimError, simulate  # noqa: E402

CURVE_FILE = "curve.csv"


def write_curve(folder, path):
    frequency, wanted, image, _ = read_sequence_runs(folder, "ac")
    gain = np.minimum(np.abs(wanted["out_i"] / wanted["in_i"]), np.abs(wanted["out_q"] / wanted["in_q"]))
    rejection = np.minimum(np.abs(wanted["out_i"]) / np.abs(image["out_i"]),
                           np.abs(wanted["out_q"]) / np.abs(image["out_q"]))
    rows = [f"{f:.6e},{g:.4f},{r:.4f}" for f, g, r in zip(frequency, db(gain), db(rejection))]
    Path(path).write_text("\n".join(["frequency_hz,gain_db,irr_db"] + rows) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="The filter's wanted gain and image rejection at the reset code.")
    parser.parse_args(argv)
    try:
        folder, header, netlist = signoff_environment()
        folder = Path(folder).resolve()
        run = folder / "filter"
        simulate(FILTER_DECK, RESET_CODE, run, header, netlist)
        with np.errstate(all="raise", under="ignore"):
            figures = measure_ac(run)
            write_curve(run, folder / CURVE_FILE)
    except (TrimError, MeasureError, FloatingPointError, OSError) as error:
        print(f"curve.py: error: {error}", file=sys.stderr)
        return 1

    print(f"# curve in {folder / CURVE_FILE}", file=sys.stderr)
    for name in ("irr_min_db", "irr_worst_mhz", "gain_min_db", "gain_max_db"):
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
