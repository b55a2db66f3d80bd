import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "trim_write.py"
CASES = Path(__file__).resolve().parent / "cases" / "trim_write"

spec = importlib.util.spec_from_file_location("trim_write", SCRIPT)
trim_write = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_write)


# CODE ON THE TRIM OUTPUTS

def read(case, name="code_held"):
    path = CASES / case
    return trim_write.read_code(path.read_text(), path, name)


def test_known_codes():
    assert read("run_known.txt") == 27
    assert read("run_known.txt", "code_before") == 17
    assert read("run_known.txt", "mode_held") == 1
    assert read("run_known.txt", "mode_before") == 0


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


@pytest.mark.parametrize("case", ["run_mode_range.txt", "run_mode_fraction.txt", "run_mode_missing.txt"])
def test_bad_mode_read_fails(case):
    assert read(case, "code_held") == 27
    with pytest.raises(trim_write.WriteError):
        read(case, "mode_held")


def test_log_without_mode_fails():
    with pytest.raises(trim_write.WriteError):
        read("run_range.txt", "mode_before")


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
    for corner in ("ss_cold", "ff_hot"):
        assert trim_write.typed_code(corner) != trim_write.RESET_CODE
        assert trim_write.written_code(None, corner) == trim_write.typed_code(corner)


def test_reset_code_is_not_written_at_tt():
    assert trim_write.written_code(None, "tt") == 18
    assert trim_write.written_code(None, "tt", 0) == 18


def test_centring_code_is_written_at_tt_in_the_mode():
    # the mode bit changes the outputs, so the reset code itself is written
    assert trim_write.written_code(None, "tt", 1) == 17
    assert trim_write.written_code("18", "tt", 1) == 18
    assert trim_write.written_code(None, "ss_cold", 1) == trim_write.typed_code("ss_cold")


def test_given_code_overrides_the_corner():
    assert trim_write.written_code("0", "ss_cold") == 0
    assert trim_write.written_code("31.0", "tt") == 31


# MODE TO WRITE

@pytest.mark.parametrize("mode, expected", [(None, 0), ("", 0), ("0", 0), ("1", 1), ("1.0", 1), ("0e0", 0)])
def test_mode_of_the_run(mode, expected):
    assert trim_write.written_mode(mode) == expected


@pytest.mark.parametrize("mode", ["2", "-1", "0.5", "on", "nan"])
def test_bad_mode_fails(mode):
    with pytest.raises(trim_write.WriteError):
        trim_write.written_mode(mode)


@pytest.mark.parametrize("code, corner", [
    (None, "nokit_corner"), (None, None), ("32", "tt"), ("-1", "tt"), ("2.5", "tt"), ("ten", "tt"),
])
def test_bad_code_or_corner_fails(code, corner):
    with pytest.raises((trim_write.WriteError, trim_write.CentringError)):
        trim_write.written_code(code, corner)


# TONES OF EACH RUN

def test_tone_settings_of_the_three_runs():
    assert trim_write.tone_settings({"wanted": "12", "image": "4"}) == {"fw": "1.2e+07", "won": 1,
                                                                         "fi": "4e+06", "ion": 1}
    assert trim_write.tone_settings({"wanted": "4"}) == {"fw": "4e+06", "won": 1, "ion": 0}
    assert trim_write.tone_settings({"image": "12"}) == {"fi": "1.2e+07", "ion": 1, "won": 0}


def test_every_tone_is_measured_once_for_each_sequence():
    pairs = [(sequence, label) for tones in trim_write.TRAN_RUNS.values() for sequence, label in tones.items()]
    assert sorted(pairs) == sorted((sequence, label) for sequence in ("wanted", "image")
                                   for label in trim_write.TRAN_TONES)


@pytest.mark.parametrize("tones", [{"mirror": "4"}, {"wanted": "8"}])
def test_unknown_tone_fails(tones):
    with pytest.raises(KeyError):
        trim_write.tone_settings(tones)


# CODE ERROR

def test_code_error_counts_both_reads():
    assert trim_write.code_error((0, 17), (0, 18), (0, 18)) == 0
    assert trim_write.code_error((0, 18), (0, 18), (0, 18)) == 1
    assert trim_write.code_error((0, 17), (0, 17), (0, 18)) == 1
    assert trim_write.code_error((0, 16), (0, 20), (0, 18)) == 3
    assert trim_write.code_error((0, 20), (0, 16), (0, 18)) == 5


def test_code_error_counts_the_mode_bit():
    assert trim_write.code_error((0, 17), (1, 17), (1, 17)) == 0
    assert trim_write.code_error((1, 17), (1, 17), (1, 17)) == 1
    assert trim_write.code_error((0, 17), (0, 17), (1, 17)) == 1
    assert trim_write.code_error((0, 17), (1, 18), (0, 18)) == 1
    assert trim_write.code_error((1, 16), (0, 20), (1, 18)) == 5


# WHOLE SCRIPT
# Stand-ins for iverilog and ngspice let the script run without a simulation.

FAKE_IVERILOG = """#!/bin/sh
while [ $# -gt 0 ]; do [ "$1" = -o ] && : > "$2"; shift; done
"""

FAKE_NGSPICE_NO_DATA = """#!/bin/sh
echo "code_before = 1.700000e+01"
echo "code_held = 1.800000e+01"
echo "mode_before = 0.000000e+00"
echo "mode_held = 0.000000e+00"
"""

# Tones of known amplitude, the image 40 dB below the wanted tone on both outputs, and the word of
# the deck's last .param line on the outputs after the frame (or the reset word, with HOLD_RESET).
FAKE_NGSPICE_TONES = f"""#!{sys.executable}
import math, re, sys
HOLD_RESET = False
text = open(sys.argv[-1]).read()
params = dict(re.findall(r"(\\w+)=(\\S+)", [line for line in text.splitlines() if line.startswith(".param")][-1]))
rows = ["time out_i out_q"]
for step in range(2701):
    time = step * 1e-9
    value = sum(float(params[on]) * amplitude * math.cos(2 * math.pi * float(params[frequency]) * time)
                for on, frequency, amplitude in (("won", "fw", 0.1), ("ion", "fi", 0.001))
                if float(params[on]))
    rows.append(f"{{time:.9e}} {{value:.9e}} {{value:.9e}}")
open("tran_run.dat", "w").write("\\n".join(rows) + "\\n")
held = (0, 17) if HOLD_RESET else (int(params["mode"]), int(params["code"]))
print("code_before = 1.700000e+01")
print(f"code_held = {{held[1]:e}}")
print("mode_before = 0.000000e+00")
print(f"mode_held = {{held[0]:e}}")
"""

FAKE_NGSPICE_NO_CODE = """#!/bin/sh
printf 'time out_i out_q\n0 0 0\n1e-6 0 0\n' > tran_run.dat
"""


def run_script(tmp_path, ngspice, drop=None, **settings):
    tools = tmp_path / "bin"
    tools.mkdir()
    for name, text in (("iverilog", FAKE_IVERILOG), ("ngspice", ngspice)):
        (tools / name).write_text(text)
        (tools / name).chmod(0o755)
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(PATH=f"{tools}:{env['PATH']}", SIGNOFF_DIR=str(tmp_path / "run"),
               SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
               SIGNOFF_CORNER="tt")
    (tmp_path / "run").mkdir()
    env.update(settings)
    env.pop(drop, None)
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=env, capture_output=True, text=True)


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_missing_variable_fails(tmp_path, name):
    result = run_script(tmp_path, FAKE_NGSPICE_NO_DATA, drop=name)
    assert result.returncode != 0
    assert f"{name} not set" in result.stderr
    assert result.stdout == ""


def test_missing_corner_fails(tmp_path):
    result = run_script(tmp_path, FAKE_NGSPICE_NO_DATA, drop="SIGNOFF_CORNER")
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("ngspice", [FAKE_NGSPICE_NO_DATA, FAKE_NGSPICE_NO_CODE])
def test_missing_output_fails(tmp_path, ngspice):
    result = run_script(tmp_path, ngspice)
    assert result.returncode != 0
    assert "error" in result.stderr
    assert result.stdout == ""


def figures_of(result):
    assert result.returncode == 0, result.stderr
    return dict(line.split(" = ") for line in result.stdout.splitlines())


@pytest.mark.parametrize("mode, code", [("1", "17"), ("0", "18"), (None, "18")])
def test_written_word_at_tt(tmp_path, mode, code):
    settings = {"SIGNOFF_MODE": mode} if mode is not None else {}
    figures = figures_of(run_script(tmp_path, FAKE_NGSPICE_TONES, **settings))
    assert float(figures["irr_db"]) == pytest.approx(40, abs=0.01)
    assert figures["mode_written"] == (mode or "0")
    assert figures["code_written"] == code
    assert figures["mode_held"] == (mode or "0")
    assert figures["code_held"] == code
    assert figures["code_error"] == "0"


@pytest.mark.parametrize("mode, error", [("1", "1"), ("0", "1")])
def test_reset_word_held_is_an_error(tmp_path, mode, error):
    ngspice = FAKE_NGSPICE_TONES.replace("HOLD_RESET = False", "HOLD_RESET = True")
    figures = figures_of(run_script(tmp_path, ngspice, SIGNOFF_MODE=mode))
    assert figures["code_held"] == "17"
    assert figures["mode_held"] == "0"
    assert figures["code_error"] == error


def test_mode_and_code_given_together(tmp_path):
    ngspice = FAKE_NGSPICE_TONES.replace("HOLD_RESET = False", "HOLD_RESET = True")
    figures = figures_of(run_script(tmp_path, ngspice, SIGNOFF_MODE="1", SIGNOFF_CODE="20"))
    assert figures["mode_written"] == "1"
    assert figures["code_written"] == "20"
    assert figures["code_error"] == "4"


@pytest.mark.parametrize("mode", ["2", "yes"])
def test_bad_mode_of_the_run_fails(tmp_path, mode):
    result = run_script(tmp_path, FAKE_NGSPICE_TONES, SIGNOFF_MODE=mode)
    assert result.returncode != 0
    assert "mode" in result.stderr
    assert result.stdout == ""
