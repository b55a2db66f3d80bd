import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "design" / "run_times.py"
START = 1_700_000_000


def write(path, seconds):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("x\n")
    os.utime(path, (START + seconds, START + seconds))


def times(folder):
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True, timeout=60)
    return result


def make_runs(root, first, second):
    # a deck run of `first` minutes with its post step, and a command bench of `second` minutes whose own
    # ngspice run sits in a subfolder without a start file
    write(root / "spec/ac/tt/run.log.cmd", 0)
    write(root / "spec/ac/tt/run.log", 60 * first - 30)
    write(root / "spec/ac/tt/post.log.cmd", 60 * first - 30)
    write(root / "spec/ac/tt/post.log", 60 * first)
    write(root / "spec/trim/tt/command.log.cmd", 100)
    write(root / "spec/trim/tt/code_17/run.log", 100 + 60 * second)
    write(root / "spec/trim/tt/command.log", 100 + 60 * second - 5)


def test_known_minutes(tmp_path):
    make_runs(tmp_path, 2.0, 5.0)
    result = times(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "runs = 2\ncore_minutes = 7.0\nlongest = spec/trim/tt (5.0 min)\n"


@pytest.mark.parametrize("first, second, longest", [(2.0, 5.0, "spec/trim/tt (5.0 min)"),
                                                   (5.0, 2.0, "spec/ac/tt (5.0 min)")])
def test_longest_in_either_order(tmp_path, first, second, longest):
    make_runs(tmp_path, first, second)
    assert times(tmp_path).stdout.splitlines()[-1] == f"longest = {longest}"


def test_no_run_fails(tmp_path):
    write(tmp_path / "spec/ac/tt/run.log", 10)
    result = times(tmp_path)
    assert result.returncode != 0
    assert "no run folder" in result.stderr


def test_missing_folder_fails(tmp_path):
    result = times(tmp_path / "nothing")
    assert result.returncode != 0
    assert "missing" in result.stderr
