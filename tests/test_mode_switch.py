import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "mode_switch"
PERIOD = 125e-9


def run(tmp_path, case):
    if (CASES / case).is_file():
        shutil.copy(CASES / case, tmp_path / "mode_switch.dat")
    return measure.measure_mode_switch(tmp_path)


def edit(tmp_path, case, change):
    lines = (CASES / case).read_text().splitlines()
    (tmp_path / "mode_switch.dat").write_text("\n".join(change(lines)) + "\n")
    return measure.measure_mode_switch(tmp_path)


def common_mode_time(tau, kick, final):
    return tau * math.log(kick / (0.01 * final)) * 1e9


def amplitude_time(tau, step, final):
    # The one-period mean of an exponential is the exponential scaled by sinh(x)/x, x = T/(2 tau).
    x = PERIOD / (2 * tau)
    return tau * (math.log(step / (0.01 * final)) + math.log(math.sinh(x) / x)) * 1e9


# KNOWN ANSWERS
# The cases step the common mode from 590 to 586 mV and back with a 30 mV kick, and the amplitude
# from 100 to 104 mV and back under a 2 mV image residue, with the time constants of make_cases.py.

def test_known_answer(tmp_path):
    figures = run(tmp_path, "known.dat")
    assert figures["settle_cm_up_ns"] == pytest.approx(common_mode_time(40e-9, 0.030, 0.586), abs=1)
    assert figures["settle_cm_down_ns"] == pytest.approx(common_mode_time(25e-9, 0.030, 0.590), abs=1)
    assert figures["settle_amp_up_ns"] == pytest.approx(amplitude_time(60e-9, 0.004, 0.104), abs=3)
    assert figures["settle_amp_down_ns"] == pytest.approx(amplitude_time(45e-9, 0.004, 0.100), abs=3)
    assert figures["settle_ns"] == figures["settle_amp_up_ns"]
    assert figures["amp_default_mv"] == pytest.approx(100, abs=0.1)
    assert figures["amp_mode_mv"] == pytest.approx(104, abs=0.1)
    assert figures["amp_mode_db"] == pytest.approx(20 * math.log10(1.04), abs=0.01)
    assert 25 < figures["cm_kick_up_mv"] <= 30
    assert 25 < figures["cm_kick_down_mv"] <= 30


@pytest.mark.parametrize("case, slow, fast", [
    ("worse_up.dat", "up", "down"),
    ("worse_down.dat", "down", "up"),
])
def test_worse_step(tmp_path, case, slow, fast):
    # time constants of 50 and 70 ns on the slow step, 20 and 30 ns on the other
    figures = run(tmp_path, case)
    final = {"up": (0.586, 0.104), "down": (0.590, 0.100)}
    assert figures[f"settle_cm_{slow}_ns"] == pytest.approx(common_mode_time(50e-9, 0.030, final[slow][0]), abs=1)
    assert figures[f"settle_cm_{fast}_ns"] == pytest.approx(common_mode_time(20e-9, 0.030, final[fast][0]), abs=1)
    assert figures[f"settle_amp_{slow}_ns"] == pytest.approx(amplitude_time(70e-9, 0.004, final[slow][1]), abs=3)
    assert figures[f"settle_amp_{fast}_ns"] == pytest.approx(amplitude_time(30e-9, 0.004, final[fast][1]), abs=3)
    assert figures["settle_ns"] == figures[f"settle_amp_{slow}_ns"]
    assert figures["settle_ns"] == max(figures[f"settle_{kind}_{step}_ns"]
                                       for kind in ("cm", "amp") for step in ("up", "down"))


# RECORDS THAT DO NOT SETTLE

@pytest.mark.parametrize("case, message", [
    ("cm_rings.dat", "does not stay within 1 %"),
    ("never_settles.dat", "still drifting"),
    ("drift.dat", "still drifting"),
])
def test_unsettled_fails(tmp_path, case, message):
    with pytest.raises(measure.MeasureError, match=message):
        run(tmp_path, case)


# BAD RECORDS

def test_missing_record(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        run(tmp_path, "no_such_file.dat")


def test_garbled_line(tmp_path):
    def garble(lines):
        fields = lines[400].split()
        fields[2] = fields[2].replace("e", "x", 1)
        return lines[:400] + [" ".join(fields)] + lines[401:]
    with pytest.raises(measure.MeasureError, match="line 401"):
        edit(tmp_path, "known.dat", garble)


def test_short_line(tmp_path):
    with pytest.raises(measure.MeasureError, match="fields"):
        edit(tmp_path, "known.dat", lambda lines: lines[:300] + [" ".join(lines[300].split()[:4])] + lines[301:])


def test_mode_column_missing(tmp_path):
    def drop_mode(lines):
        return [" ".join(line.split()[:4]) for line in lines]
    with pytest.raises(measure.MeasureError, match="'mode' missing"):
        edit(tmp_path, "known.dat", drop_mode)


def test_mode_never_switches(tmp_path):
    def hold_mode(lines):
        return lines[:1] + [" ".join(line.split()[:4] + ["0"]) for line in lines[1:]]
    with pytest.raises(measure.MeasureError, match="swings"):
        edit(tmp_path, "known.dat", hold_mode)


def test_mode_falls_first(tmp_path):
    def invert_mode(lines):
        rows = [line.split() for line in lines[1:]]
        return lines[:1] + [" ".join(row[:4] + [f"{1.2 - float(row[4]):.6e}"]) for row in rows]
    with pytest.raises(measure.MeasureError, match="rise once and then fall once"):
        edit(tmp_path, "known.dat", invert_mode)


def test_record_ends_early(tmp_path):
    # 300 ns after the down step leaves too little for a final value
    def cut(lines):
        return lines[:1] + [line for line in lines[1:] if float(line.split()[0]) <= 1.5e-6]
    with pytest.raises(measure.MeasureError, match="after the step"):
        edit(tmp_path, "known.dat", cut)


# COMMAND LINE

def test_command_prints_figures(tmp_path):
    shutil.copy(CASES / "known.dat", tmp_path / "mode_switch.dat")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "measure.py"), "mode_switch",
                             "--dir", str(tmp_path)], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    names = [line.partition(" = ")[0] for line in result.stdout.splitlines()]
    assert "settle_ns" in names and "amp_mode_db" in names


def test_command_fails_without_record(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "measure.py"), "mode_switch",
                             "--dir", str(tmp_path)], capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout.strip() == ""
    assert "missing" in result.stderr
