import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "design"))

import vcm_range  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "vcm_range"
ROWS = ["irr_band", "gain_band", "im3", "cm_phase_margin", "power"]


def read(case, rows=ROWS):
    return vcm_range.read_rows((CASES / case).read_text(), rows)


def test_known_rows():
    rows = read("known.txt")
    assert list(rows) == ["irr_band", "gain_band", "im3", "cm_phase_margin", "power"]
    assert rows["im3"] == ("met", "-54.46899", "dBc", "at most -40")
    assert rows["power"] == ("met", "4.69378", "mW", "at most 7")


def test_missed_row_is_read_as_missed():
    assert read("one_missed.txt")["im3"][0] == "missed"
    assert read("one_missed.txt")["irr_band"][0] == "met"


def test_rows_of_other_benches_are_left_out():
    assert list(read("known.txt", ["im3"])) == ["im3"]


@pytest.mark.parametrize("case", ["missing_row.txt", "twice.txt", "no_verdict.txt"])
def test_bad_output_fails(case):
    with pytest.raises(vcm_range.RangeError):
        read(case)


def test_rows_by_corner():
    assert "power" in vcm_range.rows_for("tt", vcm_range.BENCHES)
    assert "power" not in vcm_range.rows_for("ss_cold", vcm_range.BENCHES)
    assert vcm_range.rows_for("ff_hot", ["ac"]) == ["irr_band", "gain_band"]


def test_codes_of_each_corner():
    # tt is centred at the reset code, so it runs once
    runs = list(vcm_range.combinations(["tt", "ss_cold"], ["0.55", "0.65"]))
    reset, centred = vcm_range.RESET_CODE, vcm_range.typed_code("ss_cold")
    assert runs == [("tt", reset, "0.55"), ("tt", reset, "0.65"),
                    ("ss_cold", min(reset, centred), "0.55"), ("ss_cold", min(reset, centred), "0.65"),
                    ("ss_cold", max(reset, centred), "0.55"), ("ss_cold", max(reset, centred), "0.65")]
