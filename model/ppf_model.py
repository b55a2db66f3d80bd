import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import minimize_scalar

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from measure import BAND_HIGH, BAND_LOW  # noqa: E402

BAND_POINTS = 801
DRAWS = 1000
SEED = 1
STAGE_FIGURES = ("lp_gain_db", "lp_pole_mhz", "null_mhz", "vector_error_pct")


class ModelError(Exception):
    pass


def finite_positive(name, value, allow_zero=False):
    value = np.asarray(value, dtype=float)
    low_ok = value >= 0 if allow_zero else value > 0
    if value.size == 0 or not np.all(np.isfinite(value)) or not np.all(low_ok):
        raise ModelError(f"{name} must be finite and {'not negative' if allow_zero else 'positive'}, "
                         f"got {value if value.size < 4 else '...'}")
    return value


# ONE LHF BLOCK

@dataclass(frozen=True)
class Block:
    lowpass_gain: object   # A_L
    highpass_gain: object  # A_H
    pole_hz: object        # fp
    delay_s: object = 0.0  # HP lags LP by this much

    def __post_init__(self):
        finite_positive("lowpass gain", self.lowpass_gain)
        finite_positive("highpass gain", self.highpass_gain)
        finite_positive("pole", self.pole_hz)
        finite_positive("delay", self.delay_s, allow_zero=True)

    def lowpass(self, s):
        wp = 2 * np.pi * self.pole_hz
        return self.lowpass_gain * wp / (s + wp)

    def highpass(self, s):
        wp = 2 * np.pi * self.pole_hz
        return self.highpass_gain * s / (s + wp) * np.exp(-s * self.delay_s)

    def null_hz(self):
        return self.pole_hz * self.lowpass_gain / self.highpass_gain

    def scaled(self, lowpass=1.0, highpass=1.0, pole=1.0):
        return Block(self.lowpass_gain * lowpass, self.highpass_gain * highpass, self.pole_hz * pole, self.delay_s)

    def ratios(self, other):
        # (A_L, A_H, fp) of this block over another's
        return (self.lowpass_gain / other.lowpass_gain, self.highpass_gain / other.highpass_gain,
                self.pole_hz / other.pole_hz)

    @classmethod
    def from_stage_figures(cls, figures, name="stage"):
        # The highpass peak of the stage bench is cut by the poles above the band (mirror nodes, and
        # stage 3's output), so A_H is set from the measured null, where the model's null then sits.
        missing = [key for key in STAGE_FIGURES if key not in figures]
        if missing:
            raise ModelError(f"{name}: figures {', '.join(missing)} missing")
        values = {}
        for key in STAGE_FIGURES:
            try:
                values[key] = float(figures[key])
            except (TypeError, ValueError):
                raise ModelError(f"{name}: {key} is '{figures[key]}', not a number") from None
            if not math.isfinite(values[key]):
                raise ModelError(f"{name}: {key} is not finite")
        pole = finite_positive(f"{name} pole", values["lp_pole_mhz"] * 1e6)
        null = finite_positive(f"{name} null", values["null_mhz"] * 1e6)
        error = finite_positive(f"{name} vector error", values["vector_error_pct"] / 100, allow_zero=True)
        if error >= 2:
            raise ModelError(f"{name}: vector error {values['vector_error_pct']} % is not a small error")
        lowpass_gain = 10 ** (values["lp_gain_db"] / 20)

        # |exp(-j w tau) - 1| = 2 sin(w tau / 2) at the null
        delay = 2 * math.asin(float(error) / 2) / (2 * math.pi * float(null))
        return cls(lowpass_gain, lowpass_gain * float(pole) / float(null), float(pole), delay)


# ONE STAGE, I AND Q BLOCKS

@dataclass(frozen=True)
class Stage:
    i: Block
    q: Block

    def __post_init__(self):
        if not isinstance(self.i, Block) or not isinstance(self.q, Block):
            raise ModelError("a stage needs an I block and a Q block")

    def apply(self, s, in_i, in_q):
        # out_I = LP(in_I) + HP(in_Q), out_Q = LP(in_Q) - HP(in_I)
        out_i = self.i.lowpass(s) * in_i + self.q.highpass(s) * in_q
        out_q = self.q.lowpass(s) * in_q - self.i.highpass(s) * in_i
        return out_i, out_q

    def wanted_gain(self, s):
        return self.apply(s, 1.0, -1j)[0]


def check_stages(stages):
    stages = list(stages)
    if not stages:
        raise ModelError("no stage")
    for number, stage in enumerate(stages, start=1):
        if not isinstance(stage, Stage):
            raise ModelError(f"stage {number} is not a stage")
    return stages


# CASCADE

def outputs(stages, frequency, in_q):
    # in_q = -j for the wanted sequence (Q lags I), +j for the image
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    out_i = np.ones_like(s)
    out_q = in_q * np.ones_like(s)
    for stage in check_stages(stages):
        out_i, out_q = stage.apply(s, out_i, out_q)
    return out_i, out_q


def rejection_db(stages, frequency):
    wanted_i, wanted_q = outputs(stages, frequency, -1j)
    image_i, image_q = outputs(stages, frequency, 1j)
    with np.errstate(divide="ignore"):
        ratio = np.minimum(np.abs(wanted_i) / np.abs(image_i), np.abs(wanted_q) / np.abs(image_q))
    return 20 * np.log10(ratio)


def band(points=BAND_POINTS):
    return np.linspace(BAND_LOW, BAND_HIGH, points)


def worst_band(stages):
    # (worst rejection in dB, its frequency), the grid minimum refined between its neighbours
    frequency = band()
    irr = rejection_db(stages, frequency)
    index = int(np.argmin(irr))
    low = frequency[max(index - 1, 0)]
    high = frequency[min(index + 1, frequency.size - 1)]
    result = minimize_scalar(lambda f: float(rejection_db(stages, [f])[0]), bounds=(low, high),
                             method="bounded", options={"xatol": 1.0})
    if result.success and result.fun < irr[index]:
        return float(result.fun), float(result.x)
    return float(irr[index]), float(frequency[index])


# MISMATCH

def iq_sigmas(nominal, samples):
    # nominal: I over Q ratios of (A_L, A_H, fp) in the nominal run; samples: the same a mismatch
    # sample. Returns the sigma of each for one block. The log ratios are taken about the nominal
    # run's, and the difference of two blocks has sqrt(2) times the sigma of each.
    nominal = finite_positive("nominal I/Q ratios", nominal)
    samples = finite_positive("sample I/Q ratios", samples)
    if nominal.shape != (3,) or samples.ndim != 2 or samples.shape[1] != 3:
        raise ModelError("I/Q ratios must be (lowpass gain, highpass gain, pole) triples")
    if samples.shape[0] < 2:
        raise ModelError(f"need at least 2 mismatch samples, got {samples.shape[0]}")
    spread = np.log(samples) - np.log(nominal)
    return tuple(float(sigma) for sigma in np.sqrt(np.mean(spread ** 2, axis=0) / 2))


def mismatch_draws(stages, sigmas, draws=DRAWS, seed=SEED):
    # sigmas: (A_L, A_H, fp) sigmas of one block, a triple for each stage
    stages = check_stages(stages)
    if len(sigmas) != len(stages):
        raise ModelError(f"{len(sigmas)} sigma triples for {len(stages)} stages")
    rng = np.random.default_rng(seed)
    drawn = []
    for stage, triple in zip(stages, sigmas):
        triple = finite_positive("mismatch sigma", triple, allow_zero=True)
        if triple.shape != (3,):
            raise ModelError("a stage needs three sigmas: lowpass gain, highpass gain, pole")
        blocks = []
        for block in (stage.i, stage.q):
            lowpass, highpass, pole = np.exp(triple[:, None, None] * rng.standard_normal((3, draws, 1)))
            blocks.append(block.scaled(lowpass, highpass, pole))
        drawn.append(Stage(*blocks))
    return rejection_db(drawn, band()).min(axis=1)


def spread(worst):
    worst = np.asarray(worst, dtype=float)
    if worst.size < 2 or not np.all(np.isfinite(worst)):
        raise ModelError("mismatch spread needs at least 2 finite draws")
    return {
        "mean_db": float(np.mean(worst)),
        "sigma_db": float(np.std(worst, ddof=1)),
        "p1_db": float(np.percentile(worst, 1)),
        "worst_db": float(np.min(worst)),
    }


# NOISE

def input_noise_density(stages, frequency, densities):
    # densities: each stage's own noise referred to its input, V^2/Hz on the differential I input.
    # Each stage's share is divided by the wanted-sequence power gain of the stages ahead of it.
    # Noise made at a stage's outputs is uncorrelated between I and Q, so half of it is image
    # sequence that the later stages reject; the sum therefore reads above the filter's own .noise.
    stages = check_stages(stages)
    if len(densities) != len(stages):
        raise ModelError(f"{len(densities)} noise densities for {len(stages)} stages")
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    total = np.zeros(s.shape)
    gain_ahead = np.ones_like(s)
    for stage, density in zip(stages, densities):
        density = finite_positive("noise density", density, allow_zero=True)
        if density.shape != s.shape:
            raise ModelError(f"noise density has {density.size} points, the grid {s.size}")
        total = total + density / np.abs(gain_ahead) ** 2
        gain_ahead = gain_ahead * stage.wanted_gain(s)
    return total


def input_noise_rms(stages, frequency, densities):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise ModelError("noise grid must rise through at least 2 points")
    return math.sqrt(np.trapezoid(input_noise_density(stages, frequency, densities), frequency))
