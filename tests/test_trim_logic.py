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

def project_copy(folder):
    shutil.copytree(ROOT / "rtl", folder / "rtl")
    (folder / "benches").mkdir()
    shutil.copy(SCRIPT, folder / "benches")
    return folder


def run_script(project, run_folder):
    return subprocess.run([sys.executable, "benches/trim_logic.py", "--dir", str(run_folder)],
                          cwd=project, capture_output=True, text=True)


def test_script_on_the_rtl(tmp_path):
    project = project_copy(tmp_path / "project")
    result = run_script(project, tmp_path / "run")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 0", "unknown_outputs = 0"]


def test_compile_error_fails(tmp_path):
    project = project_copy(tmp_path / "project")
    design = project / "rtl" / "ppf_trim.sv"
    design.write_text(design.read_text().replace("endmodule", ""))
    result = run_script(project, tmp_path / "run")
    assert result.returncode != 0
    assert "failures" not in result.stdout


def test_missing_testbench_fails(tmp_path):
    project = project_copy(tmp_path / "project")
    (project / "rtl" / "ppf_trim_reset_tb.sv").unlink()
    result = run_script(project, tmp_path / "run")
    assert result.returncode != 0
    assert result.stdout == ""
