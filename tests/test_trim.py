import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import centring  # noqa: E402
import trim  # noqa: E402


def linear_null(code):
    # 5 MHz at code 0, 2 % of the reset value a step
    return 5.0 + 0.1 * code


class Counter:
    def __init__(self, null):
        self.null = null
        self.codes = []

    def __call__(self, code):
        self.codes.append(code)
        return self.null(code)


# SEARCH

def test_nearest_code_known_answer():
    assert trim.nearest_code(linear_null, 6.04) == 10
    assert trim.nearest_code(linear_null, 6.06) == 11


def test_nearest_code_exact_hit():
    assert trim.nearest_code(linear_null, 5.0 + 0.1 * 17) == 17


def test_nearest_code_falling_null_fails():
    # the first probe below the top lands on the kink
    def kinked(code):
        return 9.0 if code == 15 else linear_null(code)
    with pytest.raises(trim.TrimError):
        trim.nearest_code(kinked, 6.04)


def test_nearest_code_ends_of_the_range():
    assert trim.nearest_code(linear_null, 100.0) == 31
    assert trim.nearest_code(linear_null, 1.0) == 0


def test_nearest_code_bisects():
    counter = Counter(linear_null)
    trim.nearest_code(counter, 6.04)
    assert len(set(counter.codes)) <= 7


def test_nearest_code_follows_a_doubled_target():
    # a target twice as high lands elsewhere, so a factor of 2 in the scale cannot pass unseen
    assert trim.nearest_code(lambda code: 0.2 * (code + 1), 2.0) == 9
    assert trim.nearest_code(lambda code: 0.2 * (code + 1), 4.0) == 19


def test_centring_figures_known_answer():
    filter_figures = {"irr_min_db": 37.9, "gain_min_db": 5.7}
    above = trim.centring_figures(30, {29: 6.86, 30: 7.07}, 7.0, filter_figures, 28)
    below = trim.centring_figures(29, {29: 6.93, 30: 7.07}, 7.0, filter_figures, 31)
    assert above["null_error_pct"] == pytest.approx(1.0)
    assert below["null_error_pct"] == pytest.approx(1.0)
    assert above["null_scale"] == pytest.approx(1.01)
    assert below["null_scale"] == pytest.approx(0.99)
    assert above["code"] == 30 and above["stage_runs"] == 2
    assert above["code_offset"] == 2 and below["code_offset"] == -2
    assert above["irr_min_db"] == 37.9 and above["gain_min_db"] == 5.7


# DECKS

def test_deck_sets_the_code_and_drops_leaf_cells(tmp_path):
    text = trim.deck_text(trim.NULL_DECK, 30, "/h/header.spice", "/n/cells.spice")
    lines = text.splitlines()
    assert lines[0].startswith("ppf trim null")
    assert lines[1] == ".include /h/header.spice"
    assert lines[2] == ".include /n/cells.spice"
    assert lines[-2:] == [".param code=30", ".end"]
    assert "code=17" not in text
    assert "cells/ppf_stage2.spice" not in text and "cells/ppf_bias.spice" not in text
    assert "$ROOT" not in text
    assert f"{ROOT}/benches/trim_code.inc" in text


def test_filter_deck_keeps_the_top_level(tmp_path):
    text = trim.deck_text(trim.FILTER_DECK, 0, "h", "n")
    assert f"{ROOT}/cells/ppf.spice" in text
    assert "code=0" in text


def test_deck_without_end_fails(tmp_path):
    deck = tmp_path / "plain.sp"
    deck.write_text("title\n.param vcm=0.6\n.control\nop\n.endc\n")
    with pytest.raises(trim.TrimError):
        trim.deck_text(deck, 3, "h", "n")


def run_without(tmp_path, dropped, corner="tt"):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER="h", SIGNOFF_NETLIST="n", SIGNOFF_CORNER=corner,
               SIGNOFF_TEMP="27")
    env.pop(dropped, None)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "trim.py")], env=env,
                          capture_output=True, text=True)


@pytest.mark.parametrize("name", [
    "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP"])
def test_missing_environment_fails(tmp_path, name):
    result = run_without(tmp_path, name)
    assert result.returncode != 0
    assert f"{name} not set" in result.stderr
    assert result.stdout == ""


def test_corner_without_centring_code_fails(tmp_path):
    # fails before any simulation, because the offset could not be printed
    result = run_without(tmp_path, None, corner="nokit_corner")
    assert result.returncode != 0
    assert "nokit_corner" in result.stderr
    assert result.stdout == ""
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("typed, code", [("8", 8), ("26.0", 26), (None, None)])
def test_typed_search_code(typed, code):
    expected = centring.typed_code("ss_cold", kind="mode") if code is None else code
    assert trim.typed_search_code("ss_cold", "27", typed) == expected


@pytest.mark.parametrize("typed", ["32", "-1", "8.5", "eight"])
def test_typed_search_code_garbled_fails(typed):
    with pytest.raises(trim.TrimError):
        trim.typed_search_code("ss_cold", "27", typed)
