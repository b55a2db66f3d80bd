#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

# A run folder holds the command line that signoff wrote when it started the run.
START_FILES = ("run.log.cmd", "command.log.cmd")


class TimesError(Exception):
    pass


def run_folders(root):
    # Folders below a run folder belong to that run (the command benches' own ngspice runs).
    found = []
    for start_name in START_FILES:
        found += [path.parent for path in root.rglob(start_name)]
    found = sorted(set(found))
    return [folder for folder in found if not any(other in folder.parents for other in found)]


def run_minutes(folder):
    starts = [folder / name for name in START_FILES if (folder / name).is_file()]
    start = min(path.stat().st_mtime for path in starts)
    end = max(path.stat().st_mtime for path in folder.rglob("*") if path.is_file())
    return (end - start) / 60


def summary(root):
    root = Path(root)
    if not root.is_dir():
        raise TimesError(f"{root}: missing")
    minutes = {folder.relative_to(root).as_posix(): run_minutes(folder) for folder in run_folders(root)}
    if not minutes:
        raise TimesError(f"{root}: no run folder (none holds {' or '.join(START_FILES)})")
    longest = max(minutes, key=minutes.get)
    return len(minutes), sum(minutes.values()), longest, minutes[longest]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Core-minutes of the runs in a signoff output folder, "
                                                 "each run taken from its start file to its newest file.")
    parser.add_argument("folder")
    args = parser.parse_args(argv)
    try:
        count, total, longest, longest_minutes = summary(args.folder)
    except (TimesError, OSError) as error:
        print(f"run_times.py: error: {error}", file=sys.stderr)
        return 1
    print(f"runs = {count}")
    print(f"core_minutes = {total:.1f}")
    print(f"longest = {longest} ({longest_minutes:.1f} min)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
