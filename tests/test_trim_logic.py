import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "trim_logic.py"
CASES = Path(__file__).resolve().parent / "cases" / "trim_logic"

spec = importlib.util.spec_from_file_location("trim_logic", SCRIPT)
trim_logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_logic)


# LOG READER

def test_known_failures():
    assert trim_logic.read_log(CASES / "failures_known.txt", "failures") == 3


def test_clean_log():
    assert trim_logic.read_log(CASES / "failures_clean.txt", "failures") == 0


def test_known_unknown_outputs():
    assert trim_logic.read_log(CASES / "reset_known.txt", "unknown_outputs") == 2


@pytest.mark.parametrize("case", [
    "failures_garbled.txt",
    "failures_negative.txt",
    "failures_missing.txt",
    "failures_unparsed.txt",
    "failures_inconsistent.txt",
    "failures_twice.txt",
    "failures_no_checks.txt",
    "failures_empty.txt",
    "no_such_file.txt",
])
def test_bad_log_fails(case):
    with pytest.raises(trim_logic.LogicError):
        trim_logic.read_log(CASES / case, "failures")


def test_log_of_the_other_testbench_fails():
    with pytest.raises(trim_logic.LogicError):
        trim_logic.read_log(CASES / "reset_known.txt", "failures")
    with pytest.raises(trim_logic.LogicError):
        trim_logic.read_log(CASES / "failures_known.txt", "unknown_outputs")


# WHOLE SCRIPT
# Small case designs and testbenches stand in for the register's, so the counts are known.

DESIGNS = CASES / "designs"


def project(folder, design, testbench, reset_testbench="reset_checks.sv"):
    (folder / "rtl").mkdir(parents=True)
    (folder / "benches").mkdir()
    shutil.copy(SCRIPT, folder / "benches")
    for source, target in ((design, "ppf_trim.sv"), (testbench, "ppf_trim_tb.sv"),
                           (reset_testbench, "ppf_trim_reset_tb.sv")):
        if source:
            shutil.copy(DESIGNS / source, folder / "rtl" / target)
    return folder


def run_script(tmp_path, *files):
    folder = project(tmp_path / "project", *files)
    return subprocess.run([sys.executable, "benches/trim_logic.py", "--dir", str(tmp_path / "run")],
                          cwd=folder, capture_output=True, text=True)


@pytest.mark.parametrize("files, expected", [
    (("register.sv", "checks_clean.sv"), ["failures = 0", "unknown_outputs = 0"]),
    (("register.sv", "checks_three.sv"), ["failures = 3", "unknown_outputs = 0"]),
    (("register_no_reset.sv", "checks_clean.sv"), ["failures = 4", "unknown_outputs = 5"]),
])
def test_known_counts(tmp_path, files, expected):
    result = run_script(tmp_path, *files)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == expected


@pytest.mark.parametrize("files", [
    ("register_broken.sv", "checks_clean.sv"),
    ("register.sv", "checks_silent.sv"),
    ("register.sv", "checks_clean.sv", None),
])
def test_run_without_a_count_fails(tmp_path, files):
    result = run_script(tmp_path, *files)
    assert result.returncode != 0
    assert result.stdout == ""
