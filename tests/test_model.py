import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import ppf_model  # noqa: E402
from ppf_model import Block, ModelError, Stage  # noqa: E402

POLES = (3.5e6, 7e6, 13e6)


# HELPERS

def ideal(pole, gain=1.0):
    return Stage(Block(gain, gain, pole), Block(gain, gain, pole))


def ideal_db(poles, frequency):
    # first-order stages: (fp + f) / |fp - f| each
    frequency = np.asarray(frequency, dtype=float)
    with np.errstate(divide="ignore"):
        return sum(20 * np.log10((pole + frequency) / np.abs(pole - frequency)) for pole in poles)


def figures(**changes):
    values = {"lp_gain_db": -0.5, "lp_pole_mhz": 3.5, "null_mhz": 3.6, "vector_error_pct": 1.0}
    values.update(changes)
    return values


# ONE STAGE

@pytest.mark.parametrize("ratio", [0.25, 0.5, 0.8, 2.0])
def test_one_stage_known_answer(ratio):
    expected = 20 * math.log10((1 + ratio) / abs(1 - ratio))
    assert ppf_model.rejection_db([ideal(4e6)], [ratio * 4e6])[0] == pytest.approx(expected, abs=1e-9)


def test_one_stage_half_the_pole_is_9_54_db():
    assert ppf_model.rejection_db([ideal(8e6)], [4e6])[0] == pytest.approx(9.542, abs=1e-3)


def test_null_sits_at_the_pole():
    assert ppf_model.rejection_db([ideal(4e6)], [4e6])[0] == math.inf
    near = ppf_model.rejection_db([ideal(4e6)], [0.999e6 * 4, 1.001e6 * 4])
    off = ppf_model.rejection_db([ideal(4e6)], [0.98e6 * 4, 1.02e6 * 4])
    assert np.all(near > 60)
    assert np.all(off < near - 15)


def test_gain_common_to_both_blocks_leaves_rejection():
    frequency = ppf_model.band(41)
    assert ppf_model.rejection_db([ideal(5e6, gain=3.0)], frequency) == pytest.approx(
        ppf_model.rejection_db([ideal(5e6)], frequency), abs=1e-9)


def test_image_sequence_is_the_one_rejected():
    lowpass = abs(4e6 / (2e6j + 4e6))
    wanted = ppf_model.outputs([ideal(4e6)], [2e6], -1j)[0]
    image = ppf_model.outputs([ideal(4e6)], [2e6], 1j)[0]
    assert abs(wanted[0]) == pytest.approx(lowpass * 1.5, rel=1e-12)
    assert abs(image[0]) == pytest.approx(lowpass * 0.5, rel=1e-12)


# CASCADE AND WORST OVER THE BAND

def test_cascade_matches_the_ideal_product():
    stages = [ideal(pole) for pole in POLES]
    frequency = ppf_model.band(161)
    assert ppf_model.rejection_db(stages, frequency) == pytest.approx(ideal_db(POLES, frequency), abs=1e-9)


def test_worst_band_known_answer():
    fine = np.linspace(4e6, 12e6, 200001)
    expected = ideal_db(POLES, fine).min()
    figure, where = ppf_model.worst_band([ideal(pole) for pole in POLES])
    assert figure == pytest.approx(expected, abs=2e-4)
    assert where == pytest.approx(fine[np.argmin(ideal_db(POLES, fine))], rel=1e-3)


def test_worst_band_same_in_both_stage_orders():
    forward = ppf_model.worst_band([ideal(pole) for pole in POLES])
    backward = ppf_model.worst_band([ideal(pole) for pole in reversed(POLES)])
    assert forward[0] == pytest.approx(backward[0], abs=1e-9)


def test_worst_band_picks_the_band_edge_when_it_is_worst():
    figure, where = ppf_model.worst_band([ideal(8e6)])
    assert where == pytest.approx(4e6)
    assert figure == pytest.approx(20 * math.log10(3), abs=1e-9)
    figure, where = ppf_model.worst_band([ideal(6e6)])
    assert where == pytest.approx(12e6)
    assert figure == pytest.approx(20 * math.log10(3), abs=1e-9)


def test_pole_moved_by_two_moves_the_figure():
    nominal, _ = ppf_model.worst_band([ideal(pole) for pole in POLES])
    moved, _ = ppf_model.worst_band([ideal(POLES[0]), ideal(2 * POLES[1]), ideal(POLES[2])])
    assert nominal - moved > 5
    assert ppf_model.rejection_db([ideal(8e6)], [2e6])[0] == pytest.approx(20 * math.log10(1.25 / 0.75), abs=1e-9)


@pytest.mark.parametrize("order", ["i_high", "q_high"])
def test_worse_of_the_two_outputs_in_both_orders(order):
    high, low = Block(1.02, 1.02, 5e6), Block(1.0, 1.0, 5e6)
    stage = Stage(high, low) if order == "i_high" else Stage(low, high)
    frequency = ppf_model.band(81)
    wanted_i, wanted_q = ppf_model.outputs([stage], frequency, -1j)
    image_i, image_q = ppf_model.outputs([stage], frequency, 1j)
    with np.errstate(divide="ignore"):
        irr_i = 20 * np.log10(np.abs(wanted_i) / np.abs(image_i))
        irr_q = 20 * np.log10(np.abs(wanted_q) / np.abs(image_q))
    assert np.max(np.abs(irr_i - irr_q)) > 0.1
    assert ppf_model.rejection_db([stage], frequency) == pytest.approx(np.minimum(irr_i, irr_q), abs=1e-9)


def test_iq_gain_error_limits_the_null():
    # a 2 % gain step between I and Q leaks about 1 % of the wanted into the image
    stage = Stage(Block(1.02, 1.02, 5e6), Block(1.0, 1.0, 5e6))
    assert ppf_model.rejection_db([stage], [5e6])[0] == pytest.approx(40.0, abs=0.2)


# STAGE FIGURES

def test_block_from_stage_figures_puts_the_null_where_measured():
    block = Block.from_stage_figures(figures())
    assert block.lowpass_gain == pytest.approx(10 ** (-0.5 / 20))
    assert block.pole_hz == pytest.approx(3.5e6)
    assert block.null_hz() == pytest.approx(3.6e6)


def test_block_vector_error_at_the_null():
    block = Block.from_stage_figures(figures(vector_error_pct=2.0))
    s = 2j * np.pi * block.null_hz()
    assert abs(block.highpass(s) / (1j * block.lowpass(s)) - 1) == pytest.approx(0.02, rel=1e-9)


def test_vector_error_sets_the_null_depth():
    # |1 - exp(-j phi)| / |1 + exp(-j phi)| = tan(phi / 2), with phi = 2 asin(error / 2)
    block = Block.from_stage_figures(figures(vector_error_pct=1.0))
    depth = ppf_model.rejection_db([Stage(block, block)], [block.null_hz()])[0]
    assert depth == pytest.approx(-20 * math.log10(math.tan(math.asin(0.005))), abs=1e-6)
    assert depth == pytest.approx(46.0, abs=0.1)


@pytest.mark.parametrize("changes", [
    {"lp_pole_mhz": None},
    {"null_mhz": "nan"},
    {"vector_error_pct": "abc"},
    {"lp_gain_db": float("inf")},
    {"lp_pole_mhz": -3.5},
    {"null_mhz": 0},
    {"vector_error_pct": -1},
    {"vector_error_pct": 250},
])
def test_missing_or_garbled_stage_figure_fails(changes):
    values = figures(**changes)
    values = {key: value for key, value in values.items() if value is not None}
    with pytest.raises(ModelError):
        Block.from_stage_figures(values)


def test_missing_or_garbled_stage_fails():
    with pytest.raises(ModelError):
        Stage(Block(1, 1, 4e6), None)
    with pytest.raises(ModelError):
        ppf_model.rejection_db([], [4e6])
    with pytest.raises(ModelError):
        ppf_model.rejection_db([ideal(4e6), "stage"], [4e6])
    with pytest.raises(ModelError):
        Block(1.0, float("nan"), 4e6)


# MISMATCH

def test_iq_sigmas_known_answer():
    sigma = 0.004
    step = math.exp(math.sqrt(2) * sigma)
    samples = [(step, 1.0, 1 / step), (1 / step, 1.0, step)] * 3
    result = ppf_model.iq_sigmas((1.0, 1.0, 1.0), samples)
    assert result == pytest.approx((sigma, 0.0, sigma), rel=1e-9)


def test_iq_sigmas_about_the_nominal_ratio():
    # a systematic I/Q step in the nominal run is no mismatch
    step = math.exp(math.sqrt(2) * 0.004)
    samples = [(1.01 * step, 1.0, 1.0), (1.01 / step, 1.0, 1.0)]
    assert ppf_model.iq_sigmas((1.01, 1.0, 1.0), samples)[0] == pytest.approx(0.004, rel=1e-9)
    doubled = [(1.01 * step ** 2, 1.0, 1.0), (1.01 / step ** 2, 1.0, 1.0)]
    assert ppf_model.iq_sigmas((1.01, 1.0, 1.0), doubled)[0] == pytest.approx(0.008, rel=1e-9)


@pytest.mark.parametrize("samples", [[(1.0, 1.0, 1.0)], [(1.0, 1.0)] * 3, [(1.0, float("nan"), 1.0)] * 3,
                                     [(1.0, -1.0, 1.0)] * 3, []])
def test_iq_sigmas_garbled_samples_fail(samples):
    with pytest.raises(ModelError):
        ppf_model.iq_sigmas((1.0, 1.0, 1.0), samples)


def test_draws_without_mismatch_equal_the_nominal():
    stages = [ideal(pole) for pole in POLES]
    draws = ppf_model.mismatch_draws(stages, [(0.0, 0.0, 0.0)] * 3, draws=50)
    grid_worst = ppf_model.rejection_db(stages, ppf_model.band()).min()
    assert draws == pytest.approx(np.full(50, grid_worst), abs=1e-9)


def test_draws_are_repeatable_and_spread_with_sigma():
    stages = [ideal(pole) for pole in POLES]
    small = ppf_model.mismatch_draws(stages, [(0.002, 0.002, 0.002)] * 3, draws=300)
    again = ppf_model.mismatch_draws(stages, [(0.002, 0.002, 0.002)] * 3, draws=300)
    large = ppf_model.mismatch_draws(stages, [(0.008, 0.008, 0.008)] * 3, draws=300)
    assert small == pytest.approx(again, abs=0)
    assert small.size == 300
    assert np.mean(large) < np.mean(small) - 1
    assert np.mean(small) < ppf_model.worst_band(stages)[0]


def test_draws_fail_on_garbled_sigmas():
    stages = [ideal(pole) for pole in POLES]
    with pytest.raises(ModelError):
        ppf_model.mismatch_draws(stages, [(0.01, 0.01, 0.01)] * 2)
    with pytest.raises(ModelError):
        ppf_model.mismatch_draws(stages, [(0.01, 0.01)] * 3)
    with pytest.raises(ModelError):
        ppf_model.mismatch_draws(stages, [(0.01, -0.01, 0.01)] * 3)


@pytest.mark.parametrize("values", [[38.0, 36.0, 37.0, 35.0], [35.0, 37.0, 36.0, 38.0]])
def test_spread_known_answer_in_both_orders(values):
    result = ppf_model.spread(values)
    assert result["mean_db"] == pytest.approx(36.5)
    assert result["sigma_db"] == pytest.approx(np.std([35, 36, 37, 38], ddof=1))
    assert result["worst_db"] == 35.0
    assert result["p1_db"] == pytest.approx(35.03)


def test_spread_fails_on_garbled_draws():
    with pytest.raises(ModelError):
        ppf_model.spread([36.0])
    with pytest.raises(ModelError):
        ppf_model.spread([36.0, float("nan")])


# NOISE

def test_noise_of_one_stage_is_its_own():
    frequency = np.linspace(4e6, 12e6, 81)
    density = np.full(81, (40e-9) ** 2)
    assert ppf_model.input_noise_rms([ideal(5e6)], frequency, [density]) == pytest.approx(
        40e-9 * math.sqrt(8e6), rel=1e-12, abs=0)


def test_later_stage_noise_divided_by_the_gain_ahead():
    # the wanted gain of a stage of gain A is A (fp + f) / sqrt(fp^2 + f^2)
    frequency = np.linspace(4e6, 12e6, 81)
    density = np.full(81, 1e-16)
    stages = [ideal(6e6, gain=2.0), ideal(6e6)]
    total = ppf_model.input_noise_density(stages, frequency, [np.zeros(81), density])
    gain = 2.0 * (6e6 + frequency) / np.sqrt(6e6 ** 2 + frequency ** 2)
    assert total == pytest.approx(density / gain ** 2, rel=1e-12, abs=0)
    swapped = ppf_model.input_noise_density(stages, frequency, [density, np.zeros(81)])
    assert swapped == pytest.approx(density, rel=1e-12, abs=0)


@pytest.mark.parametrize("densities", [[np.ones(81)], [np.ones(81), np.ones(80)],
                                       [np.ones(81), np.full(81, np.nan)], [np.ones(81), -np.ones(81)]])
def test_noise_garbled_densities_fail(densities):
    frequency = np.linspace(4e6, 12e6, 81)
    with pytest.raises(ModelError):
        ppf_model.input_noise_rms([ideal(5e6), ideal(9e6)], frequency, densities)
