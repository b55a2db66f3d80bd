import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "trim_write.py"
CASES = Path(__file__).resolve().parent / "cases" / "trim_write"

spec = importlib.util.spec_from_file_location("trim_write", SCRIPT)
trim_write = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_write)


# CODE ON THE TRIM OUTPUTS

def read(case):
    path = CASES / case
    return trim_write.read_code_held(path.read_text(), path)


def test_known_code():
    assert read("run_known.txt") == 27


@pytest.mark.parametrize("case", [
    "run_garbled.txt",
    "run_missing.txt",
    "run_twice.txt",
    "run_fraction.txt",
    "run_range.txt",
])
def test_bad_log_fails(case):
    with pytest.raises(trim_write.WriteError):
        read(case)


# DECK

def test_deck_settings_follow_the_body():
    text = trim_write.deck_text(CASES / "deck_template.sp", Path("/project"), "header.spice",
                                "cells.spice", {"code": 9, "fr": "1.2e+07"})
    lines = text.splitlines()
    assert lines[:4] == ["title line of a test deck", ".include header.spice", ".include cells.spice",
                         ".include /project/cells/ppf.spice"]
    assert lines[-2:] == [".param code=9 fr=1.2e+07", ".end"]
    assert lines.index(".param code=27 fr=4meg") < lines.index(".param code=9 fr=1.2e+07")
    assert "$ROOT" not in text


@pytest.mark.parametrize("case", ["deck_no_end.sp", "deck_endc_last.sp"])
def test_deck_without_end_fails(case):
    with pytest.raises(trim_write.WriteError):
        trim_write.deck_text(CASES / case, Path("/project"), "h", "n", {})


# CODE TO WRITE

def test_centring_code_of_each_corner():
    assert trim_write.written_code(None, "ss_cold") == 30
    assert trim_write.written_code(None, "ff_hot") == 3
    assert trim_write.written_code(None, "tt") == 17


def test_given_code_overrides_the_corner():
    assert trim_write.written_code("0", "ss_cold") == 0
    assert trim_write.written_code("31.0", "tt") == 31


@pytest.mark.parametrize("code, corner", [
    (None, "nokit_corner"), (None, None), ("32", "tt"), ("-1", "tt"), ("2.5", "tt"), ("ten", "tt"),
])
def test_bad_code_or_corner_fails(code, corner):
    with pytest.raises(trim_write.WriteError):
        trim_write.written_code(code, corner)
