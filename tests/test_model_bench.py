import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "model"
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches")]
import bench  # noqa: E402
import measure  # noqa: E402
import ppf_model  # noqa: E402

TOY_POLES = {1: (3.5e6, 3.5e6), 2: (7e6, 7e6), 3: (13e6, 13e6 / 1.02)}  # I and Q block of each stage
FOUR_KT = 4 * 1.380649e-23 * 300.15


# HELPERS

def toy_run(folder):
    # the ideal stages through the bench's own control block, in ngspice
    circuit, control = bench.split_deck((CASES / "toy_stages.sp").read_text(), set())
    empty = folder / "empty.spice"
    empty.write_text("* empty\n")
    deck = bench.write_deck(folder, "toy stages", empty, empty, circuit,
                            bench.stage_control(bench.sweep_line(control, "toy"), with_noise=True))
    bench.simulate(deck)
    return folder


@pytest.fixture(scope="module")
def toy(tmp_path_factory):
    return toy_run(tmp_path_factory.mktemp("toy"))


def toy_stages():
    return [ppf_model.Stage(ppf_model.Block(1.0, 1.0, pole_i), ppf_model.Block(1.0, 1.0, pole_q))
            for pole_i, pole_q in TOY_POLES.values()]


def write_filter_runs(folder, stages):
    # ac bench files of a whole filter that is exactly the given cascade
    frequency = np.linspace(4e6, 12e6, 161)
    for name, in_q in (("wanted", -1j), ("image", 1j)):
        # A floor far under any rejection keeps the exact nulls of the ideal stages finite.
        out_i, out_q = (output + 1e-12 for output in ppf_model.outputs(stages, frequency, in_q))
        columns = {"in_i": np.ones(161, complex), "in_q": np.full(161, in_q), "out_i": out_i, "out_q": out_q}
        header = ["frequency"] + [key for key in columns for _ in (0, 1)]
        fields = [frequency] + [part for value in columns.values() for part in (value.real, value.imag)]
        lines = [" ".join(header)] + [" ".join(f"{x:.12e}" for x in row) for row in np.column_stack(fields)]
        (folder / f"ac_{name}.dat").write_text("\n".join(lines) + "\n")


# DECKS

def test_split_deck_keeps_the_circuit_and_resolves_includes():
    text = "\n".join([
        "title line",
        ".include $ROOT/cells/ppf.spice",
        ".include $ROOT/cells/ppf_bias.spice",
        ".include $ROOT/benches/trim_code.inc",
        "vdd vdd 0 {vdd}",
        ".control",
        "ac lin 11 4meg 12meg",
        ".endc",
        ".end",
        "after the end",
    ])
    circuit, control = bench.split_deck(text, {"ppf_bias"})
    assert circuit == [f".include {ROOT}/cells/ppf.spice", f".include {ROOT}/benches/trim_code.inc", "vdd vdd 0 {vdd}"]
    assert control == ["ac lin 11 4meg 12meg"]
    assert bench.sweep_line(control, "deck") == "ac lin 11 4meg 12meg"


def test_split_deck_fails_without_endc_or_sweep():
    with pytest.raises(bench.BenchError):
        bench.split_deck("title\n.control\nac lin 11 4meg 12meg\n.end\n", set())
    with pytest.raises(bench.BenchError):
        bench.sweep_line(["tran 1n 1u"], "deck")


def test_bench_decks_split():
    # the decks that the bench reads today, with their stage and filter analyses
    stage_circuit, stage_control = bench.split_deck(bench.STAGE_DECK.read_text(), set())
    assert bench.sweep_line(stage_control, "stage").split()[0] == "ac"
    assert not any(line.split()[:1] == [".control"] for line in stage_circuit)
    _, filter_control = bench.split_deck(bench.FILTER_DECK.read_text(), set())
    assert any("ac_wanted.dat" in line for line in filter_control)


def test_subcircuits_of_a_netlist():
    text = ".subckt ppf_bias vdd vss\n.ends\n  .SUBCKT PPF_Stage1 a b\n.ends\n* .subckt commented\n"
    assert bench.subcircuits(text) == {"ppf_bias", "ppf_stage1"}


def library(tmp_path, sections):
    path = tmp_path / "corner.lib"
    path.write_text("".join(f".LIB {name}\n.ENDL {name}\n" for name in sections))
    return path


def test_mismatch_header_switches_sections_and_seed(tmp_path):
    lib = library(tmp_path, ["mos_ss", "mos_ss_mismatch", "res_wcs", "res_wcs_mismatch"])
    header = f"* ss_cold\n.lib {lib} mos_ss\n.lib {lib} res_wcs\n.lib {lib} dio_ss\n.option seed=1 method=gear\n.temp -40\n"
    result = bench.mismatch_header(header, 7).splitlines()
    assert result[1] == f".lib {lib} mos_ss_mismatch"
    assert result[2] == f".lib {lib} res_wcs_mismatch"
    assert result[3] == f".lib {lib} dio_ss"
    assert result[4] == ".option seed=7 method=gear"
    assert result[5] == ".temp -40"


@pytest.mark.parametrize("header, sections", [
    (".lib {lib} mos_tt\n.option seed=1\n", ["mos_tt"]),
    (".lib {lib} res_typ\n.option seed=1\n", ["res_typ", "res_typ_mismatch"]),
    (".lib {lib} mos_tt\n.option method=gear\n", ["mos_tt", "mos_tt_mismatch"]),
])
def test_mismatch_header_fails_without_section_or_seed(tmp_path, header, sections):
    lib = library(tmp_path, sections)
    with pytest.raises(bench.BenchError):
        bench.mismatch_header(header.format(lib=lib), 3)


def test_nodesets_from_the_operating_point():
    lines = bench.nodesets(CASES / "nodes.txt")
    assert lines[0] == ".nodeset v(cs1)=5.8708195727e-01"
    assert ".nodeset v(xs1.x0.f3)=9.7571195095e-01" in lines
    assert len(lines) == 7
    assert not any("#" in line for line in lines)


@pytest.mark.parametrize("text", ["", "cs1 5.87e-01\n", "cs1 = 5.8.7\n", "cs1 = nan\n"])
def test_nodesets_garbled_fail(tmp_path, text):
    path = tmp_path / "nodes.txt"
    path.write_text(text)
    with pytest.raises((bench.BenchError, measure.MeasureError)):
        bench.nodesets(path)


def test_nodesets_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        bench.nodesets(tmp_path / "nodes.txt")


# SIMULATION

def test_simulate_fails_on_a_deck_error(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("broken\nr1 a 0 1k\n.control\nalter rnone r = 2\nop\n.endc\n.end\n")
    with pytest.raises(bench.BenchError):
        bench.simulate(deck)


@pytest.mark.parametrize("line", ["Error: no such vector v(x)", "doAnalyses: TRAN:  Timestep too small",
                                  "Note: Transient op started", "simulation(s) aborted"])
def test_log_faults(line):
    assert bench.LOG_FAULTS.search(line)


def test_log_notes_pass():
    for line in ("Note: Starting dynamic gmin stepping", "Warning: redefinition of .subckt ppf_lhfd, ignored",
                 "OSDI(debug) n.xs3.x1.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax"):
        assert not bench.LOG_FAULTS.search(line)


# STAGE RUNS

@pytest.mark.parametrize("stage", [1, 2, 3])
def test_toy_stage_blocks_known_nulls(toy, stage):
    blocks = bench.stage_blocks(toy, stage)
    pole_i, pole_q = TOY_POLES[stage]
    assert blocks["i"]["null_mhz"] == pytest.approx(pole_i / 1e6, rel=1e-3)
    assert blocks["q"]["null_mhz"] == pytest.approx(pole_q / 1e6, rel=1e-3)
    assert blocks["i"]["lp_gain_db"] == pytest.approx(0, abs=0.01)
    assert blocks["q"]["vector_error_pct"] < 0.05


def test_toy_stage_noise_known_answer(toy):
    # Each block's 1 ohm node adds 4kT/|1 + j f/fp|^2 to out_I, one through LP and one through HP.
    for stage, (pole_i, pole_q) in TOY_POLES.items():
        frequency, density = bench.stage_noise(toy, stage)
        lowpass_i = 1 / (1 + 1j * frequency / pole_i)
        lowpass_q = 1 / (1 + 1j * frequency / pole_q)
        output = FOUR_KT * (np.abs(lowpass_i) ** 2 + np.abs(lowpass_q) ** 2)
        wanted = lowpass_i + frequency / pole_q * lowpass_q
        assert density == pytest.approx(output / np.abs(wanted) ** 2, rel=2e-3, abs=0)


def test_toy_stage_noise_wrong_grid_fails(toy, tmp_path):
    shutil.copy(toy / "stage1_i.dat", tmp_path)
    shutil.copy(toy / "stage1_q.dat", tmp_path)
    lines = (toy / "stage1_noise.dat").read_text().splitlines()
    (tmp_path / "stage1_noise.dat").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(bench.BenchError):
        bench.stage_noise(tmp_path, 1)


def test_toy_model_blocks(toy):
    stages = bench.build_stages({stage: bench.stage_blocks(toy, stage) for stage in bench.STAGES})
    for stage, (pole_i, pole_q) in zip(stages, TOY_POLES.values()):
        assert stage.i.null_hz() == pytest.approx(pole_i, rel=1e-3)
        assert stage.q.null_hz() == pytest.approx(pole_q, rel=1e-3)


def test_stage_sigmas_about_the_nominal(toy):
    stages = bench.build_stages({stage: bench.stage_blocks(toy, stage) for stage in bench.STAGES})
    sigmas = bench.stage_sigmas(stages, [stages, stages])
    assert np.array(sigmas) == pytest.approx(np.zeros((3, 3)), abs=1e-12)
    step = math.exp(math.sqrt(2) * 0.005)
    moved = [ppf_model.Stage(stage.i.scaled(pole=step), stage.q) for stage in stages]
    back = [ppf_model.Stage(stage.i.scaled(pole=1 / step), stage.q) for stage in stages]
    sigmas = bench.stage_sigmas(stages, [moved, back])
    assert [triple[2] for triple in sigmas] == pytest.approx([0.005] * 3, rel=1e-6)
    assert [triple[0] for triple in sigmas] == pytest.approx([0.0] * 3, abs=1e-12)


# WHOLE RUN

def whole_run(toy, tmp_path, samples=bench.MISMATCH_SEEDS):
    shutil.copytree(toy, tmp_path / "nominal")
    for seed in samples:
        shutil.copytree(toy, tmp_path / f"sample_{seed:02d}")
    (tmp_path / "filter").mkdir()
    write_filter_runs(tmp_path / "filter", toy_stages())
    return tmp_path


def test_evaluate_known_answer(toy, tmp_path):
    figures = bench.evaluate(whole_run(toy, tmp_path))
    expected, _ = ppf_model.worst_band(toy_stages())
    assert figures["model_irr_db"] == pytest.approx(expected, abs=0.05)
    assert figures["filter_irr_db"] == pytest.approx(expected, abs=0.05)
    assert figures["agreement_db"] == pytest.approx(abs(figures["model_irr_db"] - figures["filter_irr_db"]))
    assert figures["agreement_db"] < 0.05
    assert figures["null_q_mhz_s3"] == pytest.approx(13 / 1.02, rel=1e-3)
    assert figures["mismatch_sigma_db"] == pytest.approx(0, abs=1e-9)
    assert figures["pole_sigma_pct_s1"] == pytest.approx(0, abs=1e-9)
    assert (tmp_path / "model_curve.dat").is_file() and (tmp_path / "model_mismatch.dat").is_file()


def test_evaluate_noise_known_answer(toy, tmp_path):
    figures = bench.evaluate(whole_run(toy, tmp_path))
    frequency = np.linspace(4e6, 12e6, bench.NOISE_POINTS)
    stages = toy_stages()
    densities = []
    for pole_i, pole_q in TOY_POLES.values():
        lowpass_i = 1 / (1 + 1j * frequency / pole_i)
        lowpass_q = 1 / (1 + 1j * frequency / pole_q)
        wanted = lowpass_i + frequency / pole_q * lowpass_q
        densities.append(FOUR_KT * (np.abs(lowpass_i) ** 2 + np.abs(lowpass_q) ** 2) / np.abs(wanted) ** 2)
    expected = 1e6 * ppf_model.input_noise_rms(stages, frequency, densities)
    assert figures["noise_uv"] == pytest.approx(expected, rel=2e-3)


def test_evaluate_model_tracks_a_moved_filter(toy, tmp_path):
    folder = whole_run(toy, tmp_path)
    moved = toy_stages()
    moved[1] = ppf_model.Stage(moved[1].i.scaled(pole=2), moved[1].q.scaled(pole=2))
    write_filter_runs(folder / "filter", moved)
    figures = bench.evaluate(folder)
    assert figures["filter_irr_db"] < figures["model_irr_db"] - 5
    assert figures["agreement_db"] > 5


def test_evaluate_fails_on_a_missing_sample(toy, tmp_path):
    folder = whole_run(toy, tmp_path, samples=bench.MISMATCH_SEEDS[:-1])
    with pytest.raises(measure.MeasureError):
        bench.evaluate(folder)


def test_evaluate_fails_on_a_garbled_stage_run(toy, tmp_path):
    folder = whole_run(toy, tmp_path)
    path = folder / "nominal" / "stage2_q.dat"
    path.write_text(path.read_text().replace("e+", "x+", 1))
    with pytest.raises(measure.MeasureError):
        bench.evaluate(folder)


def test_command_fails_outside_signoff():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "model" / "bench.py")], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr
