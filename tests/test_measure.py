import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
MEASURE = ROOT / "benches" / "measure.py"
CASES = Path(__file__).resolve().parent / "cases"


# HELPERS

def write_table(path, scale_name, scale, **columns):
    names = [scale_name]
    fields = [np.asarray(scale, dtype=float)]
    for name, value in columns.items():
        value = np.asarray(value)
        if np.iscomplexobj(value):
            names += [name, name]
            fields += [value.real, value.imag]
        else:
            names.append(name)
            fields.append(value.astype(float))
    lines = [" ".join(f"{name:<15}" for name in names)]
    for row in np.column_stack(fields):
        lines.append(" ".join(f"{number: .9e}" for number in row))
    Path(path).write_text("\n".join(lines) + "\n")


def run(kind, folder=None, env_dir=None):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    env["OPENBLAS_NUM_THREADS"] = "1"
    if env_dir is not None:
        env["SIGNOFF_DIR"] = str(env_dir)
    command = [sys.executable, str(MEASURE), kind]
    if folder is not None:
        command += ["--dir", str(folder)]
    return subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)


def figures(kind, folder):
    result = run(kind, folder)
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, equals, number = line.partition(" = ")
        assert equals, line
        values[name] = float(number)
    return values


def assert_fails(kind, folder, message=None):
    result = run(kind, folder)
    assert result.returncode != 0
    assert result.stdout.strip() == ""
    assert "error" in result.stderr
    if message:
        assert message in result.stderr, result.stderr


def db(value):
    return 20 * math.log10(value)


def time_grid(stop, seed):
    # non-uniform steps, as written by the transient analysis
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3e-9, 0.9e-9, int(stop / 0.3e-9) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.append(time, stop)


# AC CASE
# Wanted gain is 3.0 dB on I rising to 3.5 dB at 12 MHz, and 3.2 dB on Q. The image rejection
# of the worse output is 40 dB at 7 MHz, rising quadratically in log f on either side.

AC_FREQUENCY = np.arange(1e6, 20e6 + 1, 0.25e6)


def irr_curve(frequency, floor, centre):
    return floor + 20 * np.log(frequency / centre) ** 2


def make_ac(folder, irr_i=(40.0, 7e6), irr_q=(43.0, 9e6), frequency=AC_FREQUENCY, swap_gains=False):
    phase = np.exp(-1j * frequency / 3e6)
    gain_i = 10 ** ((3.0 + 0.5 * (frequency - 4e6) / 8e6) / 20)
    gain_q = np.full(frequency.size, 10 ** (3.2 / 20))
    if swap_gains:
        gain_i, gain_q = gain_q, gain_i
    in_i = 0.5 * np.ones_like(frequency) + 0j
    in_q = -0.25j * np.ones_like(frequency)
    out_i = gain_i * phase * in_i
    out_q = gain_q * phase * in_q
    image_i = out_i / 10 ** (irr_curve(frequency, *irr_i) / 20) * 1j
    image_q = out_q / 10 ** (irr_curve(frequency, *irr_q) / 20) * -1j
    write_table(folder / "ac_wanted.dat", "frequency", frequency,
                in_i=in_i, in_q=in_q, out_i=out_i, out_q=out_q)
    write_table(folder / "ac_image.dat", "frequency", frequency,
                in_i=in_q, in_q=in_i, out_i=image_i, out_q=image_q)


def expected_irr(frequency, irr_i=(40.0, 7e6), irr_q=(43.0, 9e6)):
    return min(irr_curve(frequency, *irr_i), irr_curve(frequency, *irr_q))


def test_ac_known_answer(tmp_path):
    make_ac(tmp_path)
    values = figures("ac", tmp_path)
    assert values["irr_min_db"] == pytest.approx(40.0, abs=1e-4)
    assert values["irr_worst_mhz"] == pytest.approx(7.0, abs=1e-6)
    assert values["irr_4mhz_db"] == pytest.approx(expected_irr(4e6), abs=1e-4)
    assert values["irr_12mhz_db"] == pytest.approx(expected_irr(12e6), abs=1e-4)
    assert values["gain_min_db"] == pytest.approx(3.0, abs=1e-4)
    assert values["gain_max_db"] == pytest.approx(3.5, abs=1e-4)


def test_ac_q_worse_than_i(tmp_path):
    make_ac(tmp_path, irr_i=(43.0, 9e6), irr_q=(38.0, 5e6), swap_gains=True)
    values = figures("ac", tmp_path)
    assert values["irr_min_db"] == pytest.approx(38.0, abs=1e-4)
    assert values["irr_worst_mhz"] == pytest.approx(5.0, abs=1e-6)
    assert values["gain_min_db"] == pytest.approx(3.0, abs=1e-4)
    assert values["gain_max_db"] == pytest.approx(3.5, abs=1e-4)


def test_ac_swapped_inputs(tmp_path):
    # in_q is half of in_i, so pairing an output with the wrong input moves the gain by 6 dB
    make_ac(tmp_path)
    text = (tmp_path / "ac_wanted.dat").read_text().splitlines()
    names = text[0].split()
    names = [{"in_i": "in_q", "in_q": "in_i"}.get(name, name) for name in names]
    text[0] = " ".join(names)
    (tmp_path / "ac_wanted.dat").write_text("\n".join(text) + "\n")
    values = figures("ac", tmp_path)
    assert abs(values["gain_min_db"] - 3.0) > 3


def test_ac_band_edges_between_grid_points(tmp_path):
    # wanted flat, image magnitude linear in f, so linear interpolation at the edges is exact
    frequency = np.linspace(3.3e6, 12.9e6, 13)
    wanted = np.full(frequency.size, 1.2 + 0.3j)
    image = (1e-3 + 1e-3 * frequency / 1e6) * np.exp(0.4j)
    write_table(tmp_path / "ac_wanted.dat", "frequency", frequency,
                in_i=wanted, in_q=wanted, out_i=wanted, out_q=wanted)
    write_table(tmp_path / "ac_image.dat", "frequency", frequency,
                in_i=wanted, in_q=wanted, out_i=image, out_q=image)
    values = figures("ac", tmp_path)
    assert values["irr_4mhz_db"] == pytest.approx(db(abs(wanted[0]) / 5e-3), abs=1e-4)
    assert values["irr_12mhz_db"] == pytest.approx(db(abs(wanted[0]) / 13e-3), abs=1e-4)
    assert values["irr_min_db"] == pytest.approx(values["irr_12mhz_db"], abs=1e-9)
    assert values["irr_worst_mhz"] == pytest.approx(12.0, abs=1e-6)


def test_ac_swapped_wanted_and_image(tmp_path):
    make_ac(tmp_path)
    wanted = (tmp_path / "ac_wanted.dat").read_text()
    (tmp_path / "ac_wanted.dat").write_text((tmp_path / "ac_image.dat").read_text())
    (tmp_path / "ac_image.dat").write_text(wanted)
    assert figures("ac", tmp_path)["irr_min_db"] < -40


def test_ac_mismatched_grids(tmp_path):
    make_ac(tmp_path)
    frequency = AC_FREQUENCY.copy()
    frequency[5] *= 1.0001
    write_table(tmp_path / "ac_image.dat", "frequency", frequency,
                in_i=np.ones(frequency.size) + 0j, in_q=np.ones(frequency.size) + 0j,
                out_i=np.full(frequency.size, 1e-2 + 0j), out_q=np.full(frequency.size, 1e-2 + 0j))
    assert_fails("ac", tmp_path, "different frequency grids")


@pytest.mark.parametrize("start, stop", [(5e6, 20e6), (1e6, 11e6)])
def test_ac_band_not_covered(tmp_path, start, stop):
    make_ac(tmp_path, frequency=AC_FREQUENCY[(AC_FREQUENCY >= start) & (AC_FREQUENCY <= stop)])
    assert_fails("ac", tmp_path, "does not cover")


def test_ac_too_few_band_points(tmp_path):
    make_ac(tmp_path, frequency=np.array([1e6, 3e6, 8e6, 13e6, 20e6]))
    assert_fails("ac", tmp_path, "points in the band")


def test_ac_real_column_where_complex_expected(tmp_path):
    frequency = AC_FREQUENCY
    ones = np.ones(frequency.size)
    write_table(tmp_path / "ac_wanted.dat", "frequency", frequency,
                in_i=ones + 0j, in_q=ones + 0j, out_i=ones, out_q=ones + 0j)
    write_table(tmp_path / "ac_image.dat", "frequency", frequency,
                in_i=ones + 0j, in_q=ones + 0j, out_i=0.01 * ones + 0j, out_q=0.01 * ones + 0j)
    assert_fails("ac", tmp_path, "expected complex")


# BAND CASE
# Rejection 50 dB at the centre, falling as 15 dB times the square of the octaves away from it,
# so the 35 dB band runs from half to twice the centre.

BAND_FREQUENCY = np.geomspace(0.5e6, 60e6, 1000)


def make_band(folder, centre_i, centre_q, frequency=BAND_FREQUENCY):
    wanted = np.full(frequency.size, 1.5 - 0.5j)
    octaves_i = np.log2(frequency / centre_i)
    octaves_q = np.log2(frequency / centre_q)
    image_i = wanted / 10 ** ((50 - 15 * octaves_i ** 2) / 20) * 1j
    image_q = wanted / 10 ** ((50 - 15 * octaves_q ** 2) / 20) * -1j
    write_table(folder / "ac_wanted.dat", "frequency", frequency,
                in_i=wanted, in_q=wanted, out_i=wanted, out_q=wanted)
    write_table(folder / "ac_image.dat", "frequency", frequency,
                in_i=wanted, in_q=wanted, out_i=image_i, out_q=image_q)


def test_band_known_answer(tmp_path):
    make_band(tmp_path, 7e6, 7e6)
    values = figures("band", tmp_path)
    assert values["band_low_mhz"] == pytest.approx(3.5, rel=2e-3)
    assert values["band_high_mhz"] == pytest.approx(14.0, rel=2e-3)
    assert values["band_ratio"] == pytest.approx(4.0, rel=4e-3)


def test_band_follows_a_doubled_centre(tmp_path):
    make_band(tmp_path, 14e6, 14e6)
    values = figures("band", tmp_path)
    assert values["band_low_mhz"] == pytest.approx(7.0, rel=2e-3)
    assert values["band_high_mhz"] == pytest.approx(28.0, rel=2e-3)


@pytest.mark.parametrize("centre_i, centre_q", [(7e6, 8e6), (8e6, 7e6)])
def test_band_takes_the_worse_output(tmp_path, centre_i, centre_q):
    # each edge belongs to a different output: the low one to the 8 MHz centre, the high one to 7 MHz
    make_band(tmp_path, centre_i, centre_q)
    values = figures("band", tmp_path)
    assert values["band_low_mhz"] == pytest.approx(4.0, rel=2e-3)
    assert values["band_high_mhz"] == pytest.approx(14.0, rel=2e-3)


def test_band_off_the_sweep(tmp_path):
    make_band(tmp_path, 7e6, 7e6, frequency=np.geomspace(4e6, 60e6, 500))
    assert_fails("band", tmp_path, "runs off the sweep")


def test_band_never_reached(tmp_path):
    make_band(tmp_path, 7e6, 7e6)
    text = (tmp_path / "ac_image.dat").read_text()
    image = np.loadtxt(tmp_path / "ac_image.dat", skiprows=1)
    image[:, 5:] *= 10 ** (20 / 20)
    header = text.splitlines()[0]
    (tmp_path / "ac_image.dat").write_text(header + "\n" + "\n".join(
        " ".join(f"{number: .9e}" for number in row) for row in image) + "\n")
    assert_fails("band", tmp_path, "never reaches")


def test_band_missing_image(tmp_path):
    make_band(tmp_path, 7e6, 7e6)
    (tmp_path / "ac_image.dat").unlink()
    assert_fails("band", tmp_path, "missing")


# TRAN CASE

def tran_record(path, tones, seed):
    # tones: (frequency, amplitude on I, amplitude on Q, +1 for the wanted sequence or -1 for the image)
    # The first 1.3 us carry twice the amplitude to show that only the last 1 us is used.
    time = time_grid(2.5e-6, seed)
    settle = np.where(time < 1.3e-6, 2.0, 1.0)
    out_i = 0.31 + 4e-3 * np.cos(2 * np.pi * 8e6 * time)
    out_q = -0.27 + 3e-3 * np.sin(2 * np.pi * 8e6 * time + 1.0)
    for tone, amplitude_i, amplitude_q, sequence in tones:
        out_i = out_i + settle * amplitude_i * np.cos(2 * np.pi * tone * time + 0.3)
        out_q = out_q + sequence * settle * amplitude_q * np.sin(2 * np.pi * tone * time + 0.3)
    write_table(path, "time", time, out_i=out_i, out_q=out_q)


def make_tran(folder, irr=None, wanted=None):
    irr = irr or {("4", "out_i"): 45.0, ("4", "out_q"): 43.0, ("12", "out_i"): 41.0, ("12", "out_q"): 44.0}
    wanted = wanted or {"4": (0.120, 0.118), "12": (0.095, 0.097)}
    tones = {"4": 4e6, "12": 12e6}

    def tone(label, sequence):
        amplitude_i, amplitude_q = wanted[label]
        if sequence < 0:
            amplitude_i /= 10 ** (irr[label, "out_i"] / 20)
            amplitude_q /= 10 ** (irr[label, "out_q"] / 20)
        return tones[label], amplitude_i, amplitude_q, sequence

    tran_record(folder / "tran_mixed.dat", [tone("12", 1), tone("4", -1)], 10)
    tran_record(folder / "tran_wanted_4.dat", [tone("4", 1)], 11)
    tran_record(folder / "tran_image_12.dat", [tone("12", -1)], 12)


def test_tran_known_answer(tmp_path):
    make_tran(tmp_path)
    values = figures("tran", tmp_path)
    assert values["irr_4mhz_db"] == pytest.approx(43.0, abs=0.01)
    assert values["irr_12mhz_db"] == pytest.approx(41.0, abs=0.01)
    assert values["irr_db"] == pytest.approx(41.0, abs=0.01)
    assert values["out_4mhz_mv"] == pytest.approx(120.0, rel=1e-3)
    assert values["out_12mhz_mv"] == pytest.approx(95.0, rel=1e-3)


def test_tran_4mhz_worse(tmp_path):
    irr = {("4", "out_i"): 36.0, ("4", "out_q"): 39.0, ("12", "out_i"): 48.0, ("12", "out_q"): 47.0}
    make_tran(tmp_path, irr=irr)
    values = figures("tran", tmp_path)
    assert values["irr_4mhz_db"] == pytest.approx(36.0, abs=0.01)
    assert values["irr_12mhz_db"] == pytest.approx(47.0, abs=0.01)
    assert values["irr_db"] == pytest.approx(36.0, abs=0.01)


def test_tran_swapped_records(tmp_path):
    # the image run at 12 MHz read as the shared run leaves no wanted tone at 12 MHz
    make_tran(tmp_path)
    shutil.copy(tmp_path / "tran_image_12.dat", tmp_path / "tran_mixed.dat")
    values = figures("tran", tmp_path)
    assert values["irr_12mhz_db"] < 1.0


def test_tran_short_record(tmp_path):
    make_tran(tmp_path)
    time = time_grid(1.9e-6, 3)
    write_table(tmp_path / "tran_image_12.dat", "time", time,
                out_i=np.cos(2 * np.pi * 12e6 * time), out_q=np.sin(2 * np.pi * 12e6 * time))
    assert_fails("tran", tmp_path, "record is")


# IM3 CASE

def im3_columns(time, levels, fundamentals):
    # levels: product level in dBc per output, (lower, upper)
    columns = {}
    for index, output in enumerate(("out_i", "out_q")):
        low, high = fundamentals[output]
        lower, upper = levels[output]
        shift = 0 if index == 0 else -np.pi / 2
        settle = np.where(time < 1.0e-6, 3.0, 1.0)
        columns[output] = (
            0.6 + settle * low * np.cos(2 * np.pi * 9.5e6 * time + shift)
            + settle * high * np.cos(2 * np.pi * 10.5e6 * time + 0.7 + shift)
            + low * 10 ** (lower / 20) * np.cos(2 * np.pi * 8.5e6 * time + 0.2)
            + high * 10 ** (upper / 20) * np.cos(2 * np.pi * 11.5e6 * time + 1.1))
    return columns


IM3_FUNDAMENTALS = {"out_i": (0.050, 0.048), "out_q": (0.049, 0.050)}


@pytest.mark.parametrize("seed, levels, fundamentals, worst, smallest", [
    (5, {"out_i": (-45.0, -50.0), "out_q": (-52.0, -48.0)}, IM3_FUNDAMENTALS, -45.0, 48.0),
    (6, {"out_i": (-55.0, -50.0), "out_q": (-52.0, -44.0)},
     {"out_i": (0.050, 0.051), "out_q": (0.047, 0.050)}, -44.0, 47.0),
], ids=["lower_worse", "upper_worse"])
def test_im3_worst_product(tmp_path, seed, levels, fundamentals, worst, smallest):
    time = time_grid(3.2e-6, seed)
    write_table(tmp_path / "im3.dat", "time", time, **im3_columns(time, levels, fundamentals))
    values = figures("im3", tmp_path)
    assert values["im3_dbc"] == pytest.approx(worst, abs=0.01)
    assert values["fund_mv"] == pytest.approx(smallest, rel=1e-3)


def test_im3_short_record(tmp_path):
    time = time_grid(2.9e-6, 7)
    levels = {"out_i": (-45.0, -50.0), "out_q": (-52.0, -48.0)}
    write_table(tmp_path / "im3.dat", "time", time, **im3_columns(time, levels, IM3_FUNDAMENTALS))
    assert_fails("im3", tmp_path, "record is")


# NOISE CASE

NOISE_FREQUENCY = np.logspace(5, 8, 151)


def make_noise(folder, density, gain, frequency=NOISE_FREQUENCY, gain_frequency=None):
    gain_frequency = frequency if gain_frequency is None else gain_frequency
    write_table(folder / "noise.dat", "frequency", frequency, onoise=density(frequency))
    in_i = np.full(gain_frequency.size, 0.5 * np.exp(0.2j))
    write_table(folder / "noise_gain.dat", "frequency", gain_frequency,
                in_i=in_i, out_i=in_i * gain * np.exp(-1j * gain_frequency / 1e7))


def test_noise_flat_density(tmp_path):
    make_noise(tmp_path, lambda frequency: np.full(frequency.size, 10e-9), 2.0)
    values = figures("noise", tmp_path)
    assert values["onoise_rms_uv"] == pytest.approx(10e-9 * math.sqrt(8e6) * 1e6, rel=1e-5)
    assert values["vin_rms_uv"] == pytest.approx(5e-9 * math.sqrt(8e6) * 1e6, rel=1e-5)


def test_noise_sloped_density(tmp_path):
    # squared density linear in f, so the trapezoid with interpolated edges is exact
    make_noise(tmp_path, lambda frequency: np.sqrt(1e-16 + 1e-23 * frequency), 4.0)
    power = 1e-16 * 8e6 + 1e-23 * (12e6 ** 2 - 4e6 ** 2) / 2
    values = figures("noise", tmp_path)
    assert values["onoise_rms_uv"] == pytest.approx(1e6 * math.sqrt(power), rel=1e-5)
    assert values["vin_rms_uv"] == pytest.approx(1e6 * math.sqrt(power) / 4, rel=1e-5)


def test_noise_mismatched_grids(tmp_path):
    make_noise(tmp_path, lambda frequency: np.full(frequency.size, 10e-9), 2.0,
               gain_frequency=np.logspace(5, 8, 121))
    assert_fails("noise", tmp_path, "different frequency grids")


def test_noise_band_not_covered(tmp_path):
    make_noise(tmp_path, lambda frequency: np.full(frequency.size, 10e-9), 2.0,
               frequency=np.logspace(5, 7, 101))
    assert_fails("noise", tmp_path, "does not cover")


# CMLOOP CASE
# tests/cases/cmloop holds ngspice runs of known_loop.sp: three loops g1*Z1*g2*(Zout||Zin).

KNOWN_LOOP_COUT = {1: 1e-12, 2: 0.4e-12, 3: 2.4e-12}


def known_loop_gain(frequency, cout):
    s = 2j * np.pi * frequency
    first = 1 / (1 / 100e3 + s * 15.9e-12)
    node = 1 / (1 / 20e3 + 1 / 10e3 + s * (0.6e-12 + cout))
    return 1e-3 * first * 0.15e-3 * node


def known_loop_figures(cout):
    dc = 1e-3 * 100e3 * 0.15e-3 / (1 / 20e3 + 1 / 10e3)
    first_pole = 1 / (2 * math.pi * 100e3 * 15.9e-12)
    second_pole = (1 / 20e3 + 1 / 10e3) / (2 * math.pi * (0.6e-12 + cout))
    # |T| = 1 is a quadratic in f^2
    a = 1 / (first_pole * second_pole) ** 2
    b = 1 / first_pole ** 2 + 1 / second_pole ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * (1 - dc ** 2))) / (2 * a))
    margin = 180 - math.degrees(math.atan(unity / first_pole) + math.atan(unity / second_pole))
    return db(abs(known_loop_gain(1e3, cout))), unity / 1e6, margin


def copy_known_loops(folder, order):
    for stage, source in zip((1, 2, 3), order):
        for run_kind in ("v", "i"):
            shutil.copy(CASES / "cmloop" / f"cmloop_s{source}_{run_kind}.dat",
                        folder / f"cmloop_s{stage}_{run_kind}.dat")


def test_cmloop_known_loops():
    values = figures("cmloop", CASES / "cmloop")
    for stage, cout in KNOWN_LOOP_COUT.items():
        dcgain, unity, margin = known_loop_figures(cout)
        assert values[f"dcgain_s{stage}_db"] == pytest.approx(dcgain, abs=0.01)
        assert values[f"ugf_s{stage}_mhz"] == pytest.approx(unity, rel=0.002)
        assert values[f"pm_s{stage}_deg"] == pytest.approx(margin, abs=0.1)
    assert values["pm_min_deg"] == pytest.approx(known_loop_figures(KNOWN_LOOP_COUT[3])[2], abs=0.1)


def test_cmloop_known_loops_need_both_runs():
    # A voltage ratio alone misses the finite load on cf, so the deck really checks the formula.
    data = np.loadtxt(CASES / "cmloop" / "cmloop_s1_v.dat", skiprows=1)
    frequency = data[:, 0]
    node = data[:, 1] + 1j * data[:, 2]
    voltage_ratio = np.abs((1 - node) / node)
    naive_unity = frequency[np.argmax(voltage_ratio < 1)]
    assert naive_unity > 1.1 * known_loop_figures(KNOWN_LOOP_COUT[1])[1] * 1e6


@pytest.mark.parametrize("order, worst", [((3, 2, 1), 1), ((1, 2, 3), 3)])
def test_cmloop_worst_stage(tmp_path, order, worst):
    copy_known_loops(tmp_path, order)
    values = figures("cmloop", tmp_path)
    margins = {stage: values[f"pm_s{stage}_deg"] for stage in (1, 2, 3)}
    assert min(margins, key=margins.get) == worst
    assert values["pm_min_deg"] == pytest.approx(known_loop_figures(KNOWN_LOOP_COUT[3])[2], abs=0.1)


def write_loop(folder, stage, frequency, loop_gain):
    # unilateral loop with unit admittance on each side of the break
    source, load = 1.0, 1.0
    forward = loop_gain * (source + load)
    total = source + forward + load
    write_table(folder / f"cmloop_s{stage}_v.dat", "frequency", frequency,
                vx=source / total + 0j, iv=-source * load / total + 0j)
    write_table(folder / f"cmloop_s{stage}_i.dat", "frequency", frequency,
                vx=1 / total + 0j, iv=(source + forward) / total + 0j)


def two_pole(frequency, dc=1000.0, first=1e4, second=50e6):
    s = 1j * frequency
    return dc / ((1 + s / first) * (1 + s / second))


def resonant_loop(frequency):
    # a resonance lifts |T| back above 1, and the last crossing has the worst margin
    ratio = frequency / 30e6
    return 100 / (1 + 1j * frequency / 1e5) / (1 - ratio ** 2 + 1j * ratio / 8)


def notched_loop(frequency):
    # a notch drops |T| below 1 early, and the first crossing has the worst margin
    ratio = frequency / 3e6
    return (100 / (1 + 1j * frequency / 1e5) / (1 + 1j * frequency / 40e6)
            * (1 - ratio ** 2 + 1j * ratio / 10) / (1 - ratio ** 2 + 1j * ratio))


@pytest.mark.parametrize("loop_gain", [resonant_loop, notched_loop])
def test_cmloop_several_crossings(tmp_path, loop_gain):
    frequency = np.logspace(3, 9, 1201)
    write_loop(tmp_path, 1, frequency, loop_gain(frequency))
    write_loop(tmp_path, 2, frequency, two_pole(frequency))
    write_loop(tmp_path, 3, frequency, two_pole(frequency))

    dense = np.logspace(3, 9, 600001)
    gain = loop_gain(dense)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    crossings = np.nonzero(np.diff(np.abs(gain) >= 1))[0]
    assert crossings.size == 3
    values = figures("cmloop", tmp_path)
    assert values["ugf_s1_mhz"] == pytest.approx(dense[crossings[-1]] / 1e6, rel=0.005)
    assert values["pm_s1_deg"] == pytest.approx(180 + phase[crossings].min(), abs=0.5)
    assert values["pm_min_deg"] == values["pm_s1_deg"]


def test_cmloop_synthetic_two_pole(tmp_path):
    frequency = np.logspace(2, 10, 801)
    for stage in (1, 2, 3):
        write_loop(tmp_path, stage, frequency, two_pole(frequency, second=(20e6, 40e6, 80e6)[stage - 1]))
    values = figures("cmloop", tmp_path)
    assert values["dcgain_s1_db"] == pytest.approx(60.0, abs=0.01)
    assert values["ugf_s3_mhz"] > values["ugf_s1_mhz"]
    assert values["pm_min_deg"] == values["pm_s1_deg"]


def test_cmloop_never_crosses(tmp_path):
    frequency = np.logspace(3, 6, 301)
    for stage in (1, 2, 3):
        write_loop(tmp_path, stage, frequency, two_pole(frequency))
    assert_fails("cmloop", tmp_path, "never crosses")


def test_cmloop_dc_gain_below_one(tmp_path):
    frequency = np.logspace(3, 9, 301)
    copy_known_loops(tmp_path, (1, 2, 3))
    write_loop(tmp_path, 2, frequency, two_pole(frequency, dc=0.5))
    assert_fails("cmloop", tmp_path, "below 0 dB")


def test_cmloop_positive_feedback(tmp_path):
    frequency = np.logspace(3, 9, 301)
    copy_known_loops(tmp_path, (1, 2, 3))
    write_loop(tmp_path, 3, frequency, -two_pole(frequency))
    assert_fails("cmloop", tmp_path, "expected near 0")


def test_cmloop_mismatched_runs(tmp_path):
    copy_known_loops(tmp_path, (1, 2, 3))
    shutil.copy(CASES / "cmloop" / "cmloop_s2_v.dat", tmp_path / "cmloop_s2_i.dat")
    lines = (tmp_path / "cmloop_s2_i.dat").read_text().splitlines()
    (tmp_path / "cmloop_s2_i.dat").write_text("\n".join(lines[:-1]) + "\n")
    assert_fails("cmloop", tmp_path, "different frequency grids")


# STAGE CASE
# Ideal first-order lowpass and highpass with a 1 % highpass gain error and a phase error phi.
# With x = hp/(j*lp) = 1.01*(f/fp)*exp(-j*phi), the ratio r is least where |x| = 1, so the null
# is at fp/1.01, with r = tan(phi/2) and a vector error of 2*sin(phi/2).

STAGE_POLE = 10e6
STAGE_GAIN = 2.0
STAGE_FREQUENCY = np.logspace(5, 9, 401)


def stage_responses(frequency, phase_error, gain_error=0.01):
    ratio = 1j * frequency / STAGE_POLE
    lowpass = STAGE_GAIN / (1 + ratio)
    highpass = STAGE_GAIN * (1 + gain_error) * ratio / (1 + ratio) * np.exp(-1j * phase_error)
    return lowpass, highpass


def write_stage(folder, stage, phase_error, record, flip_q, swap, q_phase_error=None):
    frequency = STAGE_FREQUENCY
    lowpass, highpass = stage_responses(frequency, phase_error)
    in_i = np.full(frequency.size, 0.5 * np.exp(0.3j))
    out_i = lowpass * in_i
    out_q = -highpass * in_i * (-1 if flip_q else 1)
    if swap:
        out_i, out_q = out_q, out_i
    write_table(folder / f"stage{stage}_ac.dat", "frequency", frequency, in_i=in_i, out_i=out_i, out_q=out_q)

    # Q block driven: its LP reaches out_Q, its HP reaches out_I
    lowpass, highpass = stage_responses(frequency, phase_error if q_phase_error is None else q_phase_error)
    in_q = np.full(frequency.size, 0.5 * np.exp(-0.7j))
    out_q = lowpass * in_q
    out_i = highpass * in_q * (-1 if flip_q else 1)
    if swap:
        out_i, out_q = out_q, out_i
    write_table(folder / f"stage{stage}_acq.dat", "frequency", frequency, in_q=in_q, out_i=out_i, out_q=out_q)

    time = time_grid(record, 8)
    levels = {"out_i": (-47.0, -51.0), "out_q": (-49.0, -46.0)}
    columns = im3_columns(time, levels, {"out_i": (0.05, 0.05), "out_q": (0.05, 0.05)})
    swing = np.where(time < 1.0e-6, 0.080, 0.030)
    columns["split"] = 0.6 + swing * np.sin(2 * np.pi * 1e6 * time)
    write_table(folder / f"stage{stage}_im3.dat", "time", time, **columns)


# Split node of stage 1: 8 pF cmim, 1.5 pF gate, 0.5 pF rest; stage 2 has half the cmim.
SPLIT_OP = {"cmim": (8e-12, 4e-12), "gate": (1.5e-12, 1.5e-12), "rest": (0.5e-12, 0.5e-12),
            "gm": (2e-4, 2e-4), "margin_diode": (0.030, -0.005), "margin_cascode": (0.020, 0.040)}


def write_split_op(folder, tran_run=1, leave_out=None):
    lines = [f"tran_run = {tran_run:.10e}"]
    for stage in (1, 2):
        for name, values in SPLIT_OP.items():
            if f"{name}_s{stage}" != leave_out:
                lines.append(f"{name}_s{stage} = {values[stage - 1]:.10e}")
    (folder / "stage_op.txt").write_text("\n".join(lines) + "\n")


def make_stage(folder, phase_error=math.radians(0.5), record=3.2e-6, flip_q=False, swap=False, faulty=2):
    """Three stages with equal data, except that the given faults go to stage `faulty` alone."""
    write_split_op(folder)
    for stage in (1, 2, 3):
        if stage == faulty:
            write_stage(folder, stage, phase_error, record, flip_q, swap)
        else:
            write_stage(folder, stage, math.radians(0.5), 3.2e-6, False, False)


def test_stage_known_answer(tmp_path):
    phase_error = math.radians(0.5)
    make_stage(tmp_path, phase_error)
    values = figures("stage", tmp_path)
    lowpass, highpass = stage_responses(np.array([12e6, STAGE_FREQUENCY[-1]]), phase_error)
    for stage in (1, 2, 3):
        assert values[f"lp_gain_db_s{stage}"] == pytest.approx(db(STAGE_GAIN), abs=1e-3)
        assert values[f"lp_pole_mhz_s{stage}"] == pytest.approx(10.0, rel=2e-3)
        assert values[f"hp_gain_db_s{stage}"] == pytest.approx(db(abs(highpass[1])), abs=1e-4)
        assert values[f"null_mhz_s{stage}"] == pytest.approx(10.0 / 1.01, rel=1e-3)
        assert values[f"null_irr_db_s{stage}"] == pytest.approx(-db(math.tan(phase_error / 2)), abs=0.01)
        # lp and hp are interpolated separately, which costs about 1e-4 of the ratio on this grid
        assert values[f"vector_error_pct_s{stage}"] == pytest.approx(200 * math.sin(phase_error / 2), abs=0.01)
        assert values[f"gain_12mhz_db_s{stage}"] == pytest.approx(db(abs(lowpass[0] - 1j * highpass[0])), abs=1e-3)
        assert values[f"stage_im3_dbc_s{stage}"] == pytest.approx(-46.0, abs=0.01)
        assert values[f"split_swing_mv_s{stage}"] == pytest.approx(30.0, rel=1e-4)


def test_stage_split_node(tmp_path):
    make_stage(tmp_path)
    values = figures("stage", tmp_path)
    assert values["split_c_pf_s1"] == pytest.approx(10.0, rel=1e-6)
    assert values["split_cmim_pct_s1"] == pytest.approx(80.0, rel=1e-6)
    assert values["split_gate_pct_s1"] == pytest.approx(15.0, rel=1e-6)
    assert values["split_rest_pct_s1"] == pytest.approx(5.0, rel=1e-6)
    assert values["split_cmim_pct_s2"] == pytest.approx(200 / 3, rel=1e-6)
    assert values["split_gm_pole_mhz_s2"] == pytest.approx(2e-4 / (2 * math.pi * 6e-12) / 1e6, rel=1e-6)
    assert values["margin_diode_mv_s2"] == pytest.approx(-5.0, rel=1e-6)
    assert values["margin_cascode_mv_s1"] == pytest.approx(20.0, rel=1e-6)


def test_stage_ac_only(tmp_path):
    make_stage(tmp_path)
    write_split_op(tmp_path, tran_run=0)
    for stage in (1, 2, 3):
        (tmp_path / f"stage{stage}_im3.dat").unlink()
    values = figures("stage", tmp_path)
    assert values["null_mhz_s2"] == pytest.approx(10.0 / 1.01, rel=1e-3)
    assert "stage_im3_dbc_s1" not in values


@pytest.mark.parametrize("i_error, q_error", [(0.5, 1.2), (1.2, 0.5)])
def test_stage_vector_error_of_both_blocks(tmp_path, i_error, q_error):
    make_stage(tmp_path)
    write_stage(tmp_path, 2, math.radians(i_error), 3.2e-6, False, False, q_phase_error=math.radians(q_error))
    values = figures("stage", tmp_path)
    expected_i = 200 * math.sin(math.radians(i_error) / 2)
    expected_q = 200 * math.sin(math.radians(q_error) / 2)
    assert values["vector_error_i_pct_s2"] == pytest.approx(expected_i, abs=0.01)
    assert values["vector_error_q_pct_s2"] == pytest.approx(expected_q, abs=0.01)
    assert values["vector_error_pct_s2"] == pytest.approx(max(expected_i, expected_q), abs=0.01)
    assert values["null_q_mhz_s2"] == pytest.approx(10.0 / 1.01, rel=1e-3)


def test_stage_q_block_missing(tmp_path):
    make_stage(tmp_path)
    (tmp_path / "stage3_acq.dat").unlink()
    assert_fails("stage", tmp_path, "stage3_acq.dat")


def test_stage_tran_records_missing(tmp_path):
    make_stage(tmp_path)
    (tmp_path / "stage2_im3.dat").unlink()
    assert_fails("stage", tmp_path, "stage2_im3.dat")


@pytest.mark.parametrize("leave_out", ["gate_s2", "margin_cascode_s1"])
def test_stage_split_entry_missing(tmp_path, leave_out):
    make_stage(tmp_path)
    write_split_op(tmp_path, leave_out=leave_out)
    assert_fails("stage", tmp_path, leave_out)


def test_stage_op_missing(tmp_path):
    make_stage(tmp_path)
    (tmp_path / "stage_op.txt").unlink()
    assert_fails("stage", tmp_path, "stage_op.txt")


def test_stage_gain_error_only(tmp_path):
    make_stage(tmp_path, phase_error=0.0, faulty=3)
    values = figures("stage", tmp_path)
    assert values["null_mhz_s3"] == pytest.approx(10.0 / 1.01, rel=1e-3)
    assert values["vector_error_pct_s3"] < 0.01
    assert values["null_irr_db_s3"] > 80
    assert values["vector_error_pct_s1"] == pytest.approx(200 * math.sin(math.radians(0.5) / 2), abs=0.01)


@pytest.mark.parametrize("change", [{"flip_q": True}, {"swap": True}])
def test_stage_wrong_sign_or_order(tmp_path, change):
    make_stage(tmp_path, **change)
    assert_fails("stage", tmp_path)


def test_stage_short_record(tmp_path):
    make_stage(tmp_path, record=2.9e-6)
    assert_fails("stage", tmp_path, "record is")


def test_null_known_answer(tmp_path):
    write_stage(tmp_path, 2, math.radians(0.5), 3.2e-6, False, False)
    values = figures("null", tmp_path)
    assert values["null_mhz"] == pytest.approx(10.0 / 1.01, rel=1e-3)
    assert values["lp_pole_mhz"] == pytest.approx(10.0, rel=2e-3)


def test_null_reads_stage_2_only(tmp_path):
    write_stage(tmp_path, 1, math.radians(0.5), 3.2e-6, False, False)
    assert_fails("null", tmp_path, "stage2_ac.dat")


@pytest.mark.parametrize("change", [{"flip_q": True}, {"swap": True}])
def test_null_wrong_sign_or_order(tmp_path, change):
    write_stage(tmp_path, 2, math.radians(0.5), 3.2e-6, **{"flip_q": False, "swap": False, **change})
    assert_fails("null", tmp_path)


# FILE FAULTS

def make_any(kind, folder):
    if kind == "ac":
        make_ac(folder)
    elif kind == "tran":
        make_tran(folder)
    elif kind == "im3":
        time = time_grid(3.2e-6, 9)
        levels = {"out_i": (-45.0, -50.0), "out_q": (-52.0, -48.0)}
        write_table(folder / "im3.dat", "time", time, **im3_columns(time, levels, IM3_FUNDAMENTALS))
    elif kind == "noise":
        make_noise(folder, lambda frequency: np.full(frequency.size, 10e-9), 2.0)
    elif kind == "cmloop":
        copy_known_loops(folder, (1, 2, 3))
    elif kind == "stage":
        make_stage(folder)


FILES = [
    ("ac", "ac_wanted.dat"), ("ac", "ac_image.dat"),
    ("tran", "tran_mixed.dat"), ("tran", "tran_wanted_4.dat"), ("tran", "tran_image_12.dat"),
    ("im3", "im3.dat"),
    ("noise", "noise.dat"), ("noise", "noise_gain.dat"),
    ("cmloop", "cmloop_s1_v.dat"), ("cmloop", "cmloop_s3_i.dat"),
    ("stage", "stage1_ac.dat"), ("stage", "stage2_acq.dat"), ("stage", "stage3_im3.dat"),
]


def garble(path, fault):
    if fault == "missing":
        path.unlink()
        return
    lines = path.read_text().splitlines()
    fields = lines[3].split()
    if fault == "empty":
        lines = []
    elif fault == "header_only":
        lines = lines[:1]
    elif fault == "no_header":
        lines = lines[1:]
    elif fault == "token":
        lines[3] = " ".join(fields[:-1] + ["1.2e-3x"])
    elif fault == "short_row":
        lines[3] = " ".join(fields[:-1])
    elif fault == "long_row":
        lines[3] = " ".join(fields + ["1.0"])
    elif fault == "nan":
        lines[3] = " ".join(fields[:1] + ["nan"] + fields[2:])
    elif fault == "inf":
        lines[3] = " ".join(fields[:-1] + ["-inf"])
    elif fault == "column":
        names = lines[0].split()
        lines[0] = " ".join("other" if name == names[-1] else name for name in names)
    elif fault == "scale_name":
        lines[0] = " ".join(["index"] + lines[0].split()[1:])
    elif fault == "order":
        lines[3], lines[4] = lines[4], lines[3]
    elif fault == "repeat":
        lines.insert(4, lines[3])
    else:
        raise ValueError(fault)
    path.write_text("".join(line + "\n" for line in lines))


FIRST_FILES = [FILES[0], FILES[2], FILES[4], FILES[5], FILES[7], FILES[9]]
CORE_FAULTS = ["token", "short_row", "column"]
FORMAT_FAULTS = ["empty", "header_only", "no_header", "long_row", "nan", "inf", "scale_name", "order",
                 "repeat"]

FAULT_CASES = (
    [(kind, name, "missing") for kind, name in FILES]
    + [(kind, name, fault) for kind, name in FIRST_FILES for fault in CORE_FAULTS]
    + [(kind, name, fault) for kind, name in (FILES[1], FILES[3]) for fault in FORMAT_FAULTS]
)
BASE_CASES = [(kind, None, None) for kind in ("ac", "tran", "im3", "noise", "cmloop", "stage")]


@pytest.fixture(scope="module")
def fault_runs(tmp_path_factory):
    # The cases are independent, so they run four at a time to keep the suite short.
    bases = {}
    for kind, _, _ in BASE_CASES:
        bases[kind] = tmp_path_factory.mktemp(f"{kind}_base")
        make_any(kind, bases[kind])

    def one(case):
        kind, name, fault = case
        folder = tmp_path_factory.mktemp(kind) / "run"
        shutil.copytree(bases[kind], folder)
        if name:
            garble(folder / name, fault)
        return case, run(kind, folder)

    with ThreadPoolExecutor(max_workers=4) as pool:
        return dict(pool.map(one, BASE_CASES + FAULT_CASES))


@pytest.mark.parametrize("case", BASE_CASES, ids=lambda case: case[0])
def test_fault_base_case_passes(fault_runs, case):
    result = fault_runs[case]
    assert result.returncode == 0, result.stderr
    assert " = " in result.stdout


@pytest.mark.parametrize("case", FAULT_CASES, ids="-".join)
def test_file_fault(fault_runs, case):
    result = fault_runs[case]
    assert result.returncode != 0
    assert result.stdout.strip() == ""
    assert "error" in result.stderr
    if case[2] == "missing":
        assert "missing" in result.stderr


def test_signoff_dir_from_environment(tmp_path):
    make_ac(tmp_path)
    result = run("ac", env_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    assert "irr_min_db = " in result.stdout


def test_signoff_dir_unset():
    result = run("ac")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr


def test_unknown_kind(tmp_path):
    result = run("nokind", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
