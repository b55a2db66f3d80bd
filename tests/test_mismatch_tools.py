import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SUMMARY = ROOT / "design" / "mismatch_summary.py"
QUIET = ROOT / "design" / "quiet_cells.py"
VALUES = Path(__file__).resolve().parent / "cases" / "mismatch" / "values"
LIBRARY = Path(__file__).resolve().parent / "cases" / "mismatch" / "library"


def run(script, *arguments):
    command = [sys.executable, str(script)] + [str(argument) for argument in arguments]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)


def summary(name, samples, *extra):
    result = run(SUMMARY, VALUES / name, "--samples", samples, *extra)
    assert result.returncode == 0, result.stderr
    match = re.fullmatch(r"irr_min_db worst = (\S+) \(sample (\d+) of (\d+)\), "
                         r"at or above (\S+) dB = (\S+) %\n", result.stdout)
    assert match, result.stdout
    worst, sample, count, _, share = match.groups()
    return float(worst), int(sample), int(count), float(share)


def quiet(tmp_path, cells, noisy=()):
    out = tmp_path / "out"
    result = run(QUIET, "--library", LIBRARY, "--cells", *cells, "--noisy", *noisy, "--out", out)
    return result, out


def device_lines(text):
    return [line for line in text.splitlines() if line.upper().startswith("X")]


# SUMMARY OF A MISMATCH RUN

def test_summary_known_answer():
    # 20 samples, the least 31.25 dB at sample 7, three of them under 32 dB
    assert summary("twenty.csv", 20) == (31.25, 7, 20, 85.0)


def test_summary_other_level():
    # 34.5 dB and above: 9 of the 20 samples
    assert summary("twenty.csv", 20, "--at-least", 34.5)[3] == 45.0


@pytest.mark.parametrize("name, sample", [("worst_first.csv", 1), ("worst_last.csv", 2)])
def test_summary_worst_in_either_order(name, sample):
    assert summary(name, 2) == (30.5, sample, 2, 50.0)


@pytest.mark.parametrize("name, samples, message", [
    ("absent.csv", 20, "missing"),
    ("garbled_value.csv", 20, "not a number"),
    ("no_header.csv", 20, "header"),
    ("no_samples.csv", 20, "no mismatch samples"),
    ("short_run.csv", 20, "19 samples"),
    ("twenty.csv", 300, "20 samples"),
])
def test_summary_bad_input_fails(name, samples, message):
    result = run(SUMMARY, VALUES / name, "--samples", samples)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


# QUIET COPIES OF THE CELLS

def test_quiet_flat_cell(tmp_path):
    result, out = quiet(tmp_path, ["flat"])
    assert result.returncode == 0, result.stderr
    lines = device_lines((out / "flat.spice").read_text())
    kit = [line for line in lines if "cparasitic" not in line]
    assert len(kit) == 5
    for line in kit:
        code = line.split(";")[0]
        assert code.split().count("mm_ok=0") == 1, line
        assert "mm_ok=1" not in code, line
    assert "ng=1" in lines[1] and lines[1].split(";")[0].rstrip().endswith("mm_ok=0")
    assert "mm_ok" not in [line for line in lines if "cparasitic" in line][0]


def test_noisy_cell_unchanged(tmp_path):
    result, out = quiet(tmp_path, ["flat", "nested"], noisy=["flat"])
    assert result.returncode == 0, result.stderr
    assert "mm_ok=0" not in (out / "flat.spice").read_text()
    assert "mm_ok=0" in (out / "nested.spice").read_text()


def test_included_block_renamed(tmp_path):
    result, out = quiet(tmp_path, ["nested"])
    assert result.returncode == 0, result.stderr
    text = (out / "nested.spice").read_text()
    assert ".subckt nested_block_nested " in text
    assert ".ends nested_block_nested" in text
    instances = [line for line in device_lines(text) if line.startswith("X") and "sg13" not in line]
    assert [line.split()[5] for line in instances] == ["nested_block_nested"] * 2
    assert ".subckt nested vdd" in text


@pytest.mark.parametrize("cells, message", [
    (["absent"], "missing"),
    (["passive_only"], "no kit device line"),
    (["unknown_device"], "npn13g2"),
])
def test_quiet_bad_cell_fails(tmp_path, cells, message):
    result, out = quiet(tmp_path, cells)
    assert result.returncode != 0
    assert message in result.stderr
    assert not out.exists()


def test_summary_reads_the_named_row():
    # the mode's row beside the specification's in one file; each row is read alone
    assert summary("mode_rows.csv", 2, "--row", "irr_mismatch_mode", "--at-least", 42) == (38.2, 2, 2, 50.0)
    assert summary("mode_rows.csv", 2) == (30.5, 1, 2, 50.0)


def test_summary_unknown_row_fails():
    result = run(SUMMARY, VALUES / "mode_rows.csv", "--samples", 2, "--row", "nokit_row")
    assert result.returncode != 0
    assert "no mismatch samples" in result.stderr
