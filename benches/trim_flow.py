#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

FLOW_SCRIPT = Path("flow/flow.sh")
RUN_PATH = Path("ihp-sg13g2/ppf_trim/base")
CORNERS = ("slow", "fast")
SLACK_NAMES = ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns")
LIMIT_CHECKS = {"cap": "max capacitance", "slew": "max slew"}
VIOLATION_NAMES = tuple(f"max_{check}_violations_{corner}" for corner in CORNERS for check in LIMIT_CHECKS)

# OpenSTA reports an unconstrained design as a slack of about 1e30.
LARGEST_SLACK_NS = 1e6

ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = ([0-9]+)\.")
SLACK_LINE = re.compile(r"([a-z_]+) (\S+)")
WORST_SLACK = re.compile(r"^Slack\s+(-?[0-9.]+)\s+\((MET|VIOLATED)\)$")


class FlowError(Exception):
    pass


# REPORT READERS

def read_route_violations(work):
    # The router's report lists each violation; it is empty when there are none, so the router's
    # own last count must agree with it.
    report = work / "reports" / RUN_PATH / "5_route_drc.rpt"
    log = work / "logs" / RUN_PATH / "5_2_route.log"
    for path in (report, log):
        if not path.is_file():
            raise FlowError(f"{path}: missing")
    listed = sum(1 for line in report.read_text(errors="replace").splitlines()
                 if line.strip().startswith("violation type:"))
    counts = ROUTE_COUNT.findall(log.read_text(errors="replace"))
    if not counts:
        raise FlowError(f"{log}: no count of violations from the router")
    if int(counts[-1]) != listed:
        raise FlowError(f"{report}: {listed} violations listed, the router counted {counts[-1]}")
    return listed


def read_pairs(report, names):
    """A report of 'name value' lines that gives each of names exactly once."""
    if not report.is_file():
        raise FlowError(f"{report}: missing")
    pairs = {}
    for number, line in enumerate(report.read_text(errors="replace").splitlines(), start=1):
        text = line.strip()
        if not text:
            continue
        match = SLACK_LINE.fullmatch(text)
        if not match or match.group(1) not in names:
            raise FlowError(f"{report}: line {number}: unparsed line '{text}'")
        name = match.group(1)
        if name in pairs:
            raise FlowError(f"{report}: line {number}: '{name}' given twice")
        pairs[name] = (number, match.group(2))
    for name in names:
        if name not in pairs:
            raise FlowError(f"{report}: no {name}")
    return pairs


def read_slack(work):
    report = work / "reports" / RUN_PATH / "6_corner_slack.rpt"
    figures = {}
    for name, (number, text) in read_pairs(report, SLACK_NAMES).items():
        try:
            value = float(text)
        except ValueError:
            raise FlowError(f"{report}: line {number}: '{text}' is not a number") from None
        if not math.isfinite(value) or abs(value) > LARGEST_SLACK_NS:
            raise FlowError(f"{report}: line {number}: {name} is {value:g}, no path was timed")
        figures[name] = value
    return {name: figures[name] for name in SLACK_NAMES}


def read_worst_limits(report):
    """Whether the worst pin of each limit check is violated, from the verbose report."""
    if not report.is_file():
        raise FlowError(f"{report}: missing")
    violated = {}
    check = None
    for line in report.read_text(errors="replace").splitlines():
        text = line.strip()
        if text in LIMIT_CHECKS.values():
            check = text
            continue
        match = WORST_SLACK.match(text)
        if match and check is not None:
            if check in violated:
                raise FlowError(f"{report}: two worst pins for {check}")
            violated[check] = match.group(2) == "VIOLATED"
            check = None
    for check in LIMIT_CHECKS.values():
        if check not in violated:
            raise FlowError(f"{report}: no worst pin for {check}, the check did not run")
    return violated


def read_violations(work):
    reports = work / "reports" / RUN_PATH
    report = reports / "6_electrical.rpt"
    counts = {}
    for name, (number, text) in read_pairs(report, VIOLATION_NAMES).items():
        if not text.isdigit():
            raise FlowError(f"{report}: line {number}: '{text}' is not a count")
        counts[name] = int(text)
    # The counts must agree with the worst pin of each check.
    for corner in CORNERS:
        worst = read_worst_limits(reports / f"6_max_worst_{corner}.rpt")
        for check, heading in LIMIT_CHECKS.items():
            name = f"max_{check}_violations_{corner}"
            if worst[heading] != (counts[name] > 0):
                raise FlowError(f"{report}: {name} is {counts[name]}, but the worst pin of "
                                f"{heading} at {corner} is {'violated' if worst[heading] else 'met'}")
    figures = {name: counts[name] for name in VIOLATION_NAMES}
    figures["electrical_violations"] = sum(counts.values())
    return figures


def read_reports(work):
    figures = {"route_violations": read_route_violations(Path(work))}
    figures.update(read_slack(Path(work)))
    figures.update(read_violations(Path(work)))
    return figures


# FLOW

def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the pole trim register through the OpenROAD flow.")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--read", metavar="WORK", help="only read the reports of a finished flow")
    args = parser.parse_args(argv)

    try:
        if args.read:
            work = Path(args.read)
        else:
            folder = args.dir or os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise FlowError("SIGNOFF_DIR is not set and no --dir was given")
            work = Path(folder).resolve() / "flow"
            work.mkdir(parents=True, exist_ok=True)
            with open(work / "flow.log", "w") as log:
                result = subprocess.run(["bash", str(FLOW_SCRIPT), str(work)],
                                        stdout=log, stderr=subprocess.STDOUT)
            if result.returncode != 0:
                raise FlowError(f"the flow exited with {result.returncode} (log {work / 'flow.log'})")
        figures = read_reports(work)
    except (FlowError, OSError) as error:
        print(f"trim_flow.py: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
