#!/usr/bin/env python3
import argparse
import csv
import math
import re
import sys
from pathlib import Path

ROW = "irr_mismatch"
COLUMNS = ("row", "where", "value", "unit", "netlist")
SAMPLE = re.compile(r"^(\S+)(?: [^ =]+=\S+)* sample (\d+)$")


class SummaryError(Exception):
    pass


def read_samples(path, row=ROW):
    # Returns {sample number: value} for one row of a values.csv that signoff wrote.
    path = Path(path)
    if not path.is_file():
        raise SummaryError(f"{path}: missing")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or tuple(field.strip() for field in header) != COLUMNS:
            raise SummaryError(f"{path}: header is {header}, expected {','.join(COLUMNS)}")

        samples = {}
        for line_number, fields in enumerate(reader, start=2):
            if not fields:
                continue
            if len(fields) != len(COLUMNS):
                raise SummaryError(f"{path}: line {line_number}: {len(fields)} fields, expected {len(COLUMNS)}")
            if fields[0] != row:
                continue
            match = SAMPLE.match(fields[1])
            if not match:
                continue
            try:
                value = float(fields[2])
            except ValueError:
                raise SummaryError(f"{path}: line {line_number}: '{fields[2]}' is not a number") from None
            if not math.isfinite(value):
                raise SummaryError(f"{path}: line {line_number}: value is not finite")
            if fields[3] != "dB":
                raise SummaryError(f"{path}: line {line_number}: unit '{fields[3]}', expected dB")
            number = int(match.group(2))
            if number in samples:
                raise SummaryError(f"{path}: line {line_number}: sample {number} appears twice")
            samples[number] = value
    if not samples:
        raise SummaryError(f"{path}: no mismatch samples of row {row}")
    return samples


def summarize(samples, threshold):
    worst = min(samples, key=lambda number: (samples[number], number))
    above = sum(1 for value in samples.values() if value >= threshold)
    return {
        "worst_db": samples[worst],
        "worst_sample": worst,
        "share_pct": 100 * above / len(samples),
        "count": len(samples),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Worst image rejection of a mismatch run, and the share of "
                                                 "samples at or above a level.")
    parser.add_argument("values", help="spec/values.csv of a signoff sim run")
    parser.add_argument("--samples", type=int, required=True, help="number of samples the run must hold")
    parser.add_argument("--at-least", type=float, default=32.0, help="level for the share, dB")
    parser.add_argument("--label", default="", help="name printed ahead of the figures")
    parser.add_argument("--row", default=ROW, help="row whose samples are read")
    args = parser.parse_args(argv)

    try:
        samples = read_samples(args.values, args.row)
        if sorted(samples) != list(range(1, args.samples + 1)):
            raise SummaryError(f"{args.values}: {len(samples)} samples, expected 1 to {args.samples}")
        summary = summarize(samples, args.at_least)
    except (SummaryError, OSError) as error:
        print(f"mismatch_summary.py: error: {error}", file=sys.stderr)
        return 1

    prefix = f"{args.label}: " if args.label else ""
    print(f"{prefix}irr_min_db worst = {summary['worst_db']:.2f} (sample {summary['worst_sample']} of "
          f"{summary['count']}), at or above {args.at_least:g} dB = {summary['share_pct']:.1f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
