import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import poles  # noqa: E402

BAND = np.linspace(4e6, 12e6, 161)


def write_runs(folder, nulls):
    for name, values in nulls.items():
        run = folder / name
        run.mkdir()
        lines = [f"lp_gain_db_s{stage} = -0.5" for stage in (1, 2, 3)]
        lines += [f"null_mhz_s{stage} = {value}" for stage, value in zip((1, 2, 3), values)]
        (run / "post.log").write_text("\n".join(lines) + "\n")


def run_script(*folders):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "poles.py"), *map(str, folders)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def test_one_stage_known_answer():
    # at half the pole a first-order stage passes three times more wanted than image
    assert poles.rejection_db([6e6], [3e6]) == pytest.approx([20 * np.log10(3)], abs=1e-9)
    assert poles.rejection_db([6e6], [12e6]) == pytest.approx([20 * np.log10(3)], abs=1e-9)


def test_one_stage_placed_at_the_geometric_mean():
    placed, figure = poles.place([[1.0]], stages=1, search=((2e6, 20e6),))
    assert placed[0] == pytest.approx(np.sqrt(4e6 * 12e6), rel=2e-3)
    assert figure == pytest.approx(20 * np.log10((placed[0] + 4e6) / (placed[0] - 4e6)), abs=0.02)


def test_three_stages_without_spread():
    placed, figure = poles.place([[1.0, 1.0, 1.0]])
    assert placed / 1e6 == pytest.approx([4.32, 6.91, 11.12], rel=0.01)
    assert figure == pytest.approx(46.3, abs=0.1)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_in_either_order(order):
    ratios = [[0.8, 0.8, 0.8], [1.2, 1.2, 1.2]][::order]
    pole_set = [3.5e6, 6.9e6, 13.5e6]
    both = poles.worst_band_db(pole_set, ratios, BAND)
    low = poles.worst_band_db(pole_set, [ratios[0]], BAND)
    high = poles.worst_band_db(pole_set, [ratios[1]], BAND)
    assert both == pytest.approx(min(low, high))
    assert low != pytest.approx(high, abs=0.1)


def test_a_moved_pole_moves_the_figure():
    pole_set = np.array([3.5e6, 6.9e6, 13.5e6])
    centred = poles.worst_band_db(pole_set, [[1, 1, 1]], BAND)
    halved = poles.worst_band_db(pole_set * [1, 0.5, 1], [[1, 1, 1]], BAND)
    assert centred - halved > 5


def test_held_stage_stays():
    ratios = [[1.0, 1.0, 1.0], [0.85, 0.85, 0.84], [1.15, 1.16, 1.16]]
    placed, figure = poles.place(ratios, held={2: 14.5e6})
    free, free_figure = poles.place(ratios)
    assert placed[2] == 14.5e6
    assert placed[2] != pytest.approx(free[2], rel=0.01)
    assert figure <= free_figure + 1e-9
    assert figure == pytest.approx(poles.worst_band_db(placed, ratios, BAND), abs=1e-9)


def test_script_holds_stage_3(tmp_path):
    write_runs(tmp_path, {"tt": (3.5, 6.9, 13.5), "ss_cold": (2.8, 5.5, 11.2), "ff_hot": (4.3, 8.4, 15.9)})
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "poles.py"), "--hold", "3", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert "stage 3: null 13.500 MHz at tt, place at 13.500 MHz (scale 1.0000, held)" in result.stdout


def test_script_reads_ac_only_runs(tmp_path):
    write_runs(tmp_path, {"tt_tran_0.0": (3.5, 6.9, 13.5), "ff_hot_vdd_1.08_tran_0.0": (4.3, 8.4, 15.9)})
    runs = poles.read_nulls([tmp_path])
    assert sorted(runs) == ["ff_hot_vdd_1.08", "tt"]
    assert runs["ff_hot_vdd_1.08"] / 1e6 == pytest.approx([4.3, 8.4, 15.9])


def test_script_reads_mode_runs(tmp_path):
    # the mode's cases each carry their own code, which names no case
    write_runs(tmp_path, {"tt_code_17.0_mode_1.0_tran_0.0": (4.1, 7.3, 11.3),
                          "ff_hot_code_1.0_mode_1.0_vdd_1.08_tran_0.0": (3.9, 6.8, 10.8)})
    runs = poles.read_nulls([tmp_path])
    assert sorted(runs) == ["ff_hot_vdd_1.08", "tt"]
    assert runs["tt"] / 1e6 == pytest.approx([4.1, 7.3, 11.3])


def test_script_reads_runs(tmp_path):
    write_runs(tmp_path, {"tt": (3.5, 6.9, 13.5), "ss_cold": (2.8, 5.5, 11.2), "ff_hot": (4.3, 8.4, 15.9)})
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "worst = " in result.stdout
    assert "ss_cold" in result.stdout and "ff_hot" in result.stdout


@pytest.mark.parametrize("fault", ["no_tt", "missing_null", "garbled", "zero", "empty_folder"])
def test_script_fails_on_bad_input(tmp_path, fault):
    runs = {"tt": (3.5, 6.9, 13.5), "ss_cold": (2.8, 5.5, 11.2)}
    if fault == "no_tt":
        runs = {"ss_cold": runs["ss_cold"]}
    if fault != "empty_folder":
        write_runs(tmp_path, runs)
    log = tmp_path / "ss_cold" / "post.log"
    if fault == "missing_null":
        log.write_text(log.read_text().replace("null_mhz_s2", "pole_mhz_s2"))
    elif fault == "garbled":
        log.write_text(log.read_text().replace("5.5", "5.5x"))
    elif fault == "zero":
        log.write_text(log.read_text().replace("11.2", "0"))
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "error" in result.stderr


def test_script_missing_folder(tmp_path):
    result = run_script(tmp_path / "nothing")
    assert result.returncode != 0
    assert "no such run folder" in result.stderr
