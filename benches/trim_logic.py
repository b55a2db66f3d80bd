#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

DESIGN = Path("rtl/ppf_trim.sv")

# figure: (testbench, start of its diagnostic lines)
TESTBENCHES = {
    "failures": (Path("rtl/ppf_trim_tb.sv"), "mismatch at "),
    "unknown_outputs": (Path("rtl/ppf_trim_reset_tb.sv"), "unknown at "),
}

SUMMARY = re.compile(r"([a-z_]+) = ([0-9]+)")


class LogicError(Exception):
    pass


# LOG READER

def read_log(path, figure):
    # Every line must be a diagnostic of this testbench or one of its two summary lines.
    path = Path(path)
    if not path.is_file():
        raise LogicError(f"{path}: missing")
    _, diagnostic = TESTBENCHES[figure]
    values = {}
    diagnostics = 0
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        text = line.strip()
        if not text:
            continue
        if text.startswith(diagnostic):
            diagnostics += 1
            continue
        match = SUMMARY.fullmatch(text)
        if not match or match.group(1) not in (figure, "checks"):
            raise LogicError(f"{path}: line {number}: unparsed line '{text}'")
        if match.group(1) in values:
            raise LogicError(f"{path}: line {number}: '{match.group(1)}' given twice")
        values[match.group(1)] = int(match.group(2))

    for name in ("checks", figure):
        if name not in values:
            raise LogicError(f"{path}: no '{name} = N' line")
    if values["checks"] == 0:
        raise LogicError(f"{path}: the testbench made no check")
    if values[figure] != diagnostics:
        raise LogicError(f"{path}: {figure} = {values[figure]}, but {diagnostics} diagnostic lines")
    return values[figure]


# SIMULATION

def run(command, log_path, root):
    # stderr goes to the same log, so any message of the simulator counts as an unparsed line
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=root, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        sys.stderr.write(Path(log_path).read_text(errors="replace"))
        raise LogicError(f"{command[0]} exited with {result.returncode} (log {log_path})")


def simulate(root, folder, figure):
    testbench, _ = TESTBENCHES[figure]
    name = testbench.stem
    image = folder / f"{name}.vvp"
    run(["iverilog", "-g2012", "-o", str(image), str(root / DESIGN), str(root / testbench)],
        folder / f"{name}.compile.log", root)
    log_path = folder / f"{name}.log"
    run(["vvp", "-n", str(image)], log_path, root)
    return read_log(log_path, figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the pole trim testbenches in Icarus.")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    try:
        folder = args.dir or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise LogicError("SIGNOFF_DIR is not set and no --dir was given")
        folder = Path(folder).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        figures = {figure: simulate(Path.cwd(), folder, figure) for figure in TESTBENCHES}
    except (LogicError, OSError) as error:
        print(f"trim_logic.py: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
