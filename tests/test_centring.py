import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import centring  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "centring"


def test_known_codes():
    assert centring.typed_codes(CASES / "known.toml") == {"tt": 17, "ss_cold": 29, "ff_hot": 4}


def test_tt_is_the_reset_code():
    assert centring.typed_code("tt", CASES / "known.toml") == centring.RESET_CODE


def test_project_configuration_has_every_locked_corner():
    assert set(centring.typed_codes()) == {"tt", "ss_cold", "ff_hot"}


@pytest.mark.parametrize("case", [
    "disagree.toml", "garbled.toml", "out_of_range.toml", "not_integer.toml", "two_corners.toml",
    "wrong_corner.toml", "no_rows.toml", "no_such_file.toml",
])
def test_bad_configuration_fails(case):
    with pytest.raises(centring.CentringError):
        centring.typed_codes(CASES / case)


def test_unknown_corner_fails():
    with pytest.raises(centring.CentringError):
        centring.typed_code("nokit_corner", CASES / "known.toml")


def run(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "centring.py"), *arguments],
                          capture_output=True, text=True)


def test_command_prints_the_code():
    result = run("ff_hot", "--config", str(CASES / "known.toml"))
    assert result.returncode == 0
    assert result.stdout == "4\n"


@pytest.mark.parametrize("arguments", [
    ("nokit_corner", "--config", str(CASES / "known.toml")),
    ("ss_cold", "--config", str(CASES / "garbled.toml")),
])
def test_command_fails_without_a_code(arguments):
    result = run(*arguments)
    assert result.returncode != 0
    assert result.stdout == ""


# RESET CODE

def test_reset_code_of_the_register():
    assert centring.reset_code() == 17


def test_decks_default_to_the_reset_code():
    include = (ROOT / "benches" / "trim_code.inc").read_text()
    assert f".param code={centring.reset_code()}\n" in include


@pytest.mark.parametrize("text", [
    "module ppf_trim;\nendmodule\n",
    "localparam logic [4:0] RESET_CODE = 5'd17;\nlocalparam logic [4:0] RESET_CODE = 5'd9;\n",
    "localparam logic [4:0] RESET_CODE = 17;\n",
])
def test_register_without_one_reset_code_fails(tmp_path, text):
    register = tmp_path / "ppf_trim.sv"
    register.write_text(text)
    with pytest.raises(centring.CentringError):
        centring.reset_code(register)


def test_missing_register_fails(tmp_path):
    with pytest.raises(centring.CentringError):
        centring.reset_code(tmp_path / "ppf_trim.sv")


def test_mode_codes():
    codes = centring.typed_codes(CASES / "mode_known.toml", "mode")
    assert codes == {"tt": 17, "ss_cold": 30, "ff_hot": 1}
    # the centring codes of the same file are another set
    assert centring.typed_codes(CASES / "mode_known.toml") == {"tt": 17, "ss_cold": 25}


@pytest.mark.parametrize("case", ["mode_not_set.toml", "mode_disagree.toml", "known.toml", "garbled.toml"])
def test_bad_mode_rows_fail(case):
    with pytest.raises(centring.CentringError):
        centring.typed_codes(CASES / case, "mode")


def test_unknown_kind_fails():
    with pytest.raises(centring.CentringError):
        centring.typed_codes(CASES / "mode_known.toml", "nokit")


@pytest.mark.parametrize("corner, temperature, kind", [
    ("ss_cold", "-40", "centred"), ("ss_cold", "27", "mode"), ("tt", "27.0", "centred"),
])
def test_search_kind(corner, temperature, kind):
    assert centring.search_kind(corner, temperature, CASES / "limits.toml") == kind


@pytest.mark.parametrize("corner, temperature", [
    ("ss_cold", "85"), ("tt", "-40"), ("nokit_corner", "27"), ("ss_cold", "warm"),
])
def test_search_kind_fails(corner, temperature):
    with pytest.raises(centring.CentringError):
        centring.search_kind(corner, temperature, CASES / "limits.toml")


def test_search_kind_without_limits_fails(tmp_path):
    with pytest.raises(centring.CentringError):
        centring.search_kind("tt", "27", tmp_path / "ppf.limits.toml")


def test_command_prints_the_mode_code():
    result = run("ss_cold", "--mode", "--config", str(CASES / "mode_known.toml"))
    assert result.returncode == 0
    assert result.stdout == "30\n"


def test_project_configuration_has_a_mode_code_at_every_locked_corner():
    codes = centring.typed_codes(kind="mode")
    assert set(codes) == {"tt", "ss_cold", "ff_hot"}
    # at tt the search at 27 C is the search at the corner's own temperature
    assert codes["tt"] == centring.RESET_CODE
