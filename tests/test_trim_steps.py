import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import trim_steps  # noqa: E402


def string_nulls(resistances):
    # poles as 1/R_bias, the reset code at 17
    return [1e4 / resistance for resistance in resistances]


def even_string(unit=70.0):
    return [4000.0 + (31 - code) * unit for code in range(32)]


# KNOWN ANSWERS

def test_even_string_has_equal_steps():
    figures = trim_steps.step_figures(string_nulls(even_string()))
    assert figures["step_min"] == pytest.approx(1.0)
    assert figures["step_max"] == pytest.approx(1.0)
    assert figures["monotonic"]
    assert figures["step_mean"] == pytest.approx(70.0 / (4000.0 + 14 * 70.0))
    assert figures["pole_scale_low"] == pytest.approx(4980.0 / 6170.0)
    assert figures["pole_scale_high"] == pytest.approx(4980.0 / 4000.0)
    assert trim_steps.within(figures)


@pytest.mark.parametrize("short, long", [(15, 7), (7, 15)])
def test_uneven_steps_are_found_in_either_order(short, long):
    resistances = even_string()
    # one step 30 ohm short at 'short' to 'short + 1', one 30 ohm long at 'long' to 'long + 1'
    for code in range(short + 1):
        resistances[code] += 30.0
    for code in range(long + 1):
        resistances[code] -= 30.0
    figures = trim_steps.step_figures(string_nulls(resistances))
    assert figures["step_min_code"] == long
    assert figures["step_max_code"] == short
    assert figures["step_min"] == pytest.approx(40.0 / 70.0, rel=0.05)
    assert figures["step_max"] == pytest.approx(100.0 / 70.0, rel=0.05)
    assert not trim_steps.within(figures)


def test_a_step_back_is_not_monotonic():
    resistances = even_string()
    resistances[20] = resistances[21] - 5.0
    figures = trim_steps.step_figures(string_nulls(resistances))
    assert not figures["monotonic"]
    assert not trim_steps.within(figures)


def test_a_falling_null_fails():
    with pytest.raises(trim_steps.StepError):
        trim_steps.step_figures(list(reversed(string_nulls(even_string()))))


# RUN FOLDERS

def sweep(folder, corner, codes):
    for code in codes:
        run = folder / f"{corner}_code_{code}.0"
        run.mkdir(parents=True)
    return folder


def test_missing_code_fails(tmp_path):
    folder = sweep(tmp_path, "tt", [code for code in range(32) if code != 9])
    with pytest.raises(trim_steps.StepError):
        trim_steps.runs(folder, "tt")


def test_corners_are_read_from_the_names(tmp_path):
    folder = sweep(tmp_path, "ss_cold", range(32))
    sweep(folder, "tt", range(32))
    assert trim_steps.corners(folder) == ["ss_cold", "tt"]
    assert len(trim_steps.runs(folder, "tt")) == 32


def test_script_fails_on_an_empty_folder(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "trim_steps.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("codes", [range(31), range(32)])
def test_script_fails_on_a_bad_sweep(tmp_path, codes):
    # a missing code, or every code present without the stage 2 AC data
    folder = sweep(tmp_path, "tt", codes)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "trim_steps.py"), str(folder)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
