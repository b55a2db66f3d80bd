import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "supply"


def run(tmp_path, case):
    if (CASES / case).is_file():
        shutil.copy(CASES / case, tmp_path / "supply.dat")
    return measure.measure_supply(tmp_path)


def test_known_answer(tmp_path):
    # 0.5 V on vdd; Q is the worse at 1 MHz (2 mV) and I at 8 MHz (20 mV)
    figures = run(tmp_path, "known.dat")
    assert figures["supply_gain_1mhz_db"] == pytest.approx(-47.959, abs=1e-3)
    assert figures["supply_gain_8mhz_db"] == pytest.approx(-27.959, abs=1e-3)


@pytest.mark.parametrize("case", ["short_sweep.dat", "no_q.dat", "silent.dat", "no_such_file.dat"])
def test_bad_run_fails(tmp_path, case):
    with pytest.raises(measure.MeasureError):
        run(tmp_path, case)
