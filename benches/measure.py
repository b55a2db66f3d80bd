#!/usr/bin/env python3
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

BAND_LOW = 4e6
BAND_HIGH = 12e6
# the datasheet's band: rejection of at least 35 dB
BAND_FLOOR_DB = 35.0
EDGE_TOLERANCE = 1e-9

TRAN_WINDOW = 1e-6
TRAN_SHORTEST = 2e-6
TRAN_POINTS = 2000
TRAN_TONES = {"4": 4e6, "12": 12e6}
# Three runs: the wanted tone at 12 MHz shares a run with the image tone at 4 MHz. The wanted tone at
# 4 MHz runs alone, because its third harmonic is an image-sequence tone at exactly 12 MHz.
TRAN_RUNS = {
    "mixed": {"wanted": "12", "image": "4"},
    "wanted_4": {"wanted": "4"},
    "image_12": {"image": "12"},
}

IM3_WINDOW = 2e-6
IM3_SHORTEST = 3e-6
IM3_POINTS = 4000
IM3_LOW_TONE = 9.5e6
IM3_HIGH_TONE = 10.5e6
IM3_LOW_PRODUCT = 8.5e6
IM3_HIGH_PRODUCT = 11.5e6

CM_STAGES = (1, 2, 3)
HALF_POWER_DB = 10 * math.log10(2)

HEADROOM_WINDOW = 2e-6
HEADROOM_SHORTEST = 3e-6
# The bias's start-up devices and trim switches sit in triode or off by design.
TRIODE_BY_DESIGN = ("xb.xmp10", "xb.xmn15", "xb.xmn16", "xb.xmt0", "xb.xmt1", "xb.xmt2", "xb.xmt3", "xb.xmt4",
                    "xb.xms1", "xb.xms2", "xb.xms3", "xb.xms4", "xb.xms5", "xb.xms6", "xb.xms8", "xb.xms7")
# The mode's switched units are judged only in the mode that turns them on. Exactly one pair
# (a unit and its cascode) must be off, so a unit that a broken switch leaves off is an error,
# not a device left out.
SWITCHED_PAIRS = (("xb.xmp20", "xb.xmp21"), ("xb.xmp22", "xb.xmp23"))
SWITCHED_UNITS = tuple(device for pair in SWITCHED_PAIRS for device in pair)
OFF_CURRENT = 1e-8
BLOCKS = {"xb": "bias", "x1": "s1", "x2": "s2", "x3": "s3"}

# Split nodes that the stage bench probes by their schematic names (stage 3 is extracted)
SPLIT_STAGES = (1, 2)
SPLIT_VALUES = ("cmim", "gate", "rest", "gm", "margin_diode", "margin_cascode")


class MeasureError(Exception):
    pass


# DATA FILES

def parse_number(token, path, line_number):
    # float() also takes digit groups such as 1_000, which no simulator writes
    try:
        if "_" in token:
            raise ValueError
        return float(token)
    except ValueError:
        raise MeasureError(f"{path}: line {line_number}: '{token}' is not a number") from None


def read_table(path, scale, real_names=(), complex_names=()):
    # A name repeated in two adjacent header fields is a complex vector (real, then imaginary part).
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = [(number, line.split()) for number, line in
             enumerate(path.read_text().splitlines(), start=1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")

    header_number, header = lines[0]
    names = [name.lower() for name in header]
    for name in names:
        try:
            float(name)
        except ValueError:
            continue
        raise MeasureError(f"{path}: line {header_number}: no header of vector names "
                           "(the bench must set wr_vecnames)")
    if names[0] != scale:
        raise MeasureError(f"{path}: first column is '{names[0]}', expected the scale '{scale}'")

    # column groups
    layout = {}
    index = 1
    while index < len(names):
        name = names[index]
        if name in layout or name == scale:
            raise MeasureError(f"{path}: column '{name}' appears more than once")
        if index + 1 < len(names) and names[index + 1] == name:
            layout[name] = (index, index + 1)
            index += 2
        else:
            layout[name] = (index,)
            index += 1

    rows = []
    for number, tokens in lines[1:]:
        if len(tokens) != len(names):
            raise MeasureError(f"{path}: line {number}: {len(tokens)} fields, "
                               f"expected {len(names)}")
        rows.append([parse_number(token, path, number) for token in tokens])
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        bad = int(np.nonzero(~np.all(np.isfinite(data), axis=1))[0][0])
        raise MeasureError(f"{path}: line {lines[bad + 1][0]}: NaN or infinite value")

    axis = data[:, 0]
    if np.any(np.diff(axis) <= 0):
        bad = int(np.nonzero(np.diff(axis) <= 0)[0][0])
        raise MeasureError(f"{path}: line {lines[bad + 2][0]}: {scale} is not strictly increasing")

    columns = {}
    wanted = [(name, "real") for name in real_names] + [(name, "complex") for name in complex_names]
    for name, kind in wanted:
        if name not in layout:
            raise MeasureError(f"{path}: column '{name}' missing (has {', '.join(layout) or 'none'})")
        fields = layout[name]
        if kind == "complex" and len(fields) != 2:
            raise MeasureError(f"{path}: column '{name}' is real, expected complex")
        if kind == "real" and len(fields) != 1:
            raise MeasureError(f"{path}: column '{name}' is complex, expected real")
        if kind == "complex":
            columns[name] = data[:, fields[0]] + 1j * data[:, fields[1]]
        else:
            columns[name] = data[:, fields[0]]
    return axis, columns


def check_same_grid(first, second, first_name, second_name):
    if first.shape != second.shape or not np.allclose(first, second, rtol=1e-9, atol=0):
        raise MeasureError(f"{first_name} and {second_name} have different frequency grids")


# HELPERS

def signoff_environment(names=("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")):
    # what signoff hands a command bench
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not set")
    return [os.environ[name] for name in names]


def interpolate(x_new, x, y):
    if np.iscomplexobj(y):
        return np.interp(x_new, x, y.real) + 1j * np.interp(x_new, x, y.imag)
    return np.interp(x_new, x, y)


def band_grid(frequency, name):
    # The band edges are added where they fall between grid points.
    low_inside = BAND_LOW * (1 - EDGE_TOLERANCE)
    high_inside = BAND_HIGH * (1 + EDGE_TOLERANCE)
    if frequency[0] > BAND_LOW * (1 + EDGE_TOLERANCE) or frequency[-1] < BAND_HIGH * (1 - EDGE_TOLERANCE):
        raise MeasureError(f"{name}: sweep {frequency[0] / 1e6:g} to {frequency[-1] / 1e6:g} MHz "
                           "does not cover the band 4 to 12 MHz")
    inside = frequency[(frequency >= low_inside) & (frequency <= high_inside)]
    if inside.size < 3:
        raise MeasureError(f"{name}: only {inside.size} points in the band 4 to 12 MHz, need 3")
    grid = inside
    if grid[0] > BAND_LOW * (1 + EDGE_TOLERANCE):
        grid = np.concatenate(([BAND_LOW], grid))
    if grid[-1] < BAND_HIGH * (1 - EDGE_TOLERANCE):
        grid = np.concatenate((grid, [BAND_HIGH]))
    return grid


def db(ratio):
    return 20 * np.log10(ratio)


def uniform_window(time, columns, length, shortest, points, name):
    # The end point is left out so that the window holds whole periods of every tone.
    span = time[-1] - time[0]
    if span < shortest * (1 - EDGE_TOLERANCE):
        raise MeasureError(f"{name}: record is {span * 1e6:g} us long, need {shortest * 1e6:g} us")
    start = time[-1] - length
    count = max(points, 2 * int(np.count_nonzero(time >= start)))
    offset = length * np.arange(count) / count
    resampled = {key: np.interp(start + offset, time, value) for key, value in columns.items()}
    return offset, resampled


def tone_amplitude(offset, signal, frequency):
    return 2 * abs(np.dot(signal, np.exp(-2j * np.pi * frequency * offset))) / offset.size


def two_tone(path, extra=()):
    time, columns = read_table(path, "time", real_names=("out_i", "out_q") + tuple(extra))
    offset, window = uniform_window(time, columns, IM3_WINDOW, IM3_SHORTEST, IM3_POINTS, path)
    products = []
    fundamentals = []
    for output in ("out_i", "out_q"):
        amplitude = {freq: tone_amplitude(offset, window[output], freq)
                     for freq in (IM3_LOW_PRODUCT, IM3_LOW_TONE, IM3_HIGH_TONE, IM3_HIGH_PRODUCT)}
        products.append(db(amplitude[IM3_LOW_PRODUCT] / amplitude[IM3_LOW_TONE]))
        products.append(db(amplitude[IM3_HIGH_PRODUCT] / amplitude[IM3_HIGH_TONE]))
        fundamentals += [amplitude[IM3_LOW_TONE], amplitude[IM3_HIGH_TONE]]
    return max(products), min(fundamentals) * 1e3, time, columns


def image_null(frequency, ratio, name):
    # ratio is |image| over |wanted|; the null is its minimum
    log_frequency = np.log(frequency)
    index = int(np.argmin(ratio))
    if index == 0 or index == frequency.size - 1:
        raise MeasureError(f"{name}: image null at the sweep edge ({frequency[index]:g} Hz)")
    # Fit the parabola to the squared ratio, which is smooth through a deep null where dB is V-shaped.
    x = log_frequency[index - 1:index + 2] - log_frequency[index]
    parabola = np.polyfit(x, ratio[index - 1:index + 2] ** 2, 2)
    if parabola[0] <= 0:
        raise MeasureError(f"{name}: image null is not a minimum")
    vertex = min(max(-parabola[1] / (2 * parabola[0]), x[0]), x[2])
    null = math.exp(log_frequency[index] + vertex)
    # A null deeper than the fit resolves leaves a depth at or below zero, so the depth is then
    # interpolated in log frequency from the ratio itself.
    depth = np.polyval(parabola, vertex)
    if depth > 0:
        null_ratio = math.sqrt(depth)
    else:
        null_ratio = float(np.interp(math.log(null), log_frequency, ratio))
    if null_ratio == 0:
        raise MeasureError(f"{name}: image null is exactly zero, rejection undefined")
    return null, null_ratio


def read_sequence_runs(folder, prefix):
    # the wanted and the image run of one AC bench, on one frequency grid
    names = ("in_i", "in_q", "out_i", "out_q")
    wanted_path = folder / f"{prefix}_wanted.dat"
    image_path = folder / f"{prefix}_image.dat"
    frequency, wanted = read_table(wanted_path, "frequency", complex_names=names)
    image_frequency, image = read_table(image_path, "frequency", complex_names=names)
    check_same_grid(frequency, image_frequency, wanted_path, image_path)
    return frequency, wanted, image, wanted_path


# KINDS

def band_rejection(folder):
    # image rejection of the ac bench on the band grid, worse of the I and Q outputs
    frequency, wanted, image, wanted_path = read_sequence_runs(folder, "ac")

    grid = band_grid(frequency, wanted_path)
    wanted = {key: interpolate(grid, frequency, value) for key, value in wanted.items()}
    image = {key: interpolate(grid, frequency, value) for key, value in image.items()}

    irr_i = np.abs(wanted["out_i"]) / np.abs(image["out_i"])
    irr_q = np.abs(wanted["out_q"]) / np.abs(image["out_q"])
    return grid, wanted, db(np.minimum(irr_i, irr_q))


def measure_ac(folder):
    grid, wanted, irr_db = band_rejection(folder)
    worst = int(np.argmin(irr_db))

    gain_i = np.abs(wanted["out_i"] / wanted["in_i"])
    gain_q = np.abs(wanted["out_q"] / wanted["in_q"])

    return {
        "irr_min_db": irr_db[worst],
        "irr_worst_mhz": grid[worst] / 1e6,
        "irr_4mhz_db": irr_db[0],
        "irr_12mhz_db": irr_db[-1],
        "gain_min_db": np.min(db(np.minimum(gain_i, gain_q))),
        "gain_max_db": np.max(db(np.maximum(gain_i, gain_q))),
    }


def measure_band(folder):
    # The band is the run of the sweep at or above the floor that holds the deepest rejection.
    frequency, wanted, image, wanted_path = read_sequence_runs(folder, "ac")
    irr_db = db(np.minimum(np.abs(wanted["out_i"]) / np.abs(image["out_i"]),
                           np.abs(wanted["out_q"]) / np.abs(image["out_q"])))
    best = int(np.argmax(irr_db))
    if irr_db[best] < BAND_FLOOR_DB:
        raise MeasureError(f"{wanted_path}: rejection never reaches {BAND_FLOOR_DB:g} dB")
    below = np.nonzero(irr_db < BAND_FLOOR_DB)[0]
    lower, upper = below[below < best], below[below > best]
    if lower.size == 0 or upper.size == 0:
        raise MeasureError(f"{wanted_path}: the {BAND_FLOOR_DB:g} dB band runs off the sweep")
    log_frequency = np.log(frequency)

    def crossing(outside, inside):
        fraction = (BAND_FLOOR_DB - irr_db[outside]) / (irr_db[inside] - irr_db[outside])
        return math.exp(log_frequency[outside] + fraction * (log_frequency[inside] - log_frequency[outside]))

    low = crossing(lower[-1], lower[-1] + 1)
    high = crossing(upper[0], upper[0] - 1)
    return {"band_low_mhz": low / 1e6, "band_high_mhz": high / 1e6, "band_ratio": high / low}


def measure_tran(folder):
    amplitude = {}
    for run, tones in TRAN_RUNS.items():
        path = folder / f"tran_{run}.dat"
        time, columns = read_table(path, "time", real_names=("out_i", "out_q"))
        offset, window = uniform_window(time, columns, TRAN_WINDOW, TRAN_SHORTEST, TRAN_POINTS, path)
        for sequence, label in tones.items():
            for output in ("out_i", "out_q"):
                amplitude[sequence, label, output] = tone_amplitude(offset, window[output], TRAN_TONES[label])

    figures = {}
    for label in TRAN_TONES:
        figures[f"irr_{label}mhz_db"] = min(db(amplitude["wanted", label, output] / amplitude["image", label, output])
                                            for output in ("out_i", "out_q"))
        figures[f"out_{label}mhz_mv"] = amplitude["wanted", label, "out_i"] * 1e3
    figures["irr_db"] = min(figures[f"irr_{label}mhz_db"] for label in TRAN_TONES)
    return figures


def measure_im3(folder):
    im3_dbc, fund_mv, _, _ = two_tone(folder / "im3.dat")
    return {"im3_dbc": im3_dbc, "fund_mv": fund_mv}


def measure_noise(folder):
    noise_path = folder / "noise.dat"
    gain_path = folder / "noise_gain.dat"
    frequency, noise = read_table(noise_path, "frequency", real_names=("onoise",))
    gain_frequency, gain = read_table(gain_path, "frequency", complex_names=("in_i", "out_i"))
    check_same_grid(frequency, gain_frequency, noise_path, gain_path)

    grid = band_grid(frequency, noise_path)
    output_density = noise["onoise"] ** 2
    input_density = output_density / np.abs(gain["out_i"] / gain["in_i"]) ** 2
    output_power = np.trapezoid(interpolate(grid, frequency, output_density), grid)
    input_power = np.trapezoid(interpolate(grid, frequency, input_density), grid)
    return {
        "onoise_rms_uv": 1e6 * math.sqrt(output_power),
        "vin_rms_uv": 1e6 * math.sqrt(input_power),
    }


SUPPLY_FREQUENCIES = {"1mhz": 1e6, "8mhz": 8e6}


def measure_supply(folder):
    # differential output per volt on vdd, worse of I and Q
    path = folder / "supply.dat"
    frequency, columns = read_table(path, "frequency", complex_names=("supply", "out_i", "out_q"))
    figures = {}
    for label, point in SUPPLY_FREQUENCIES.items():
        if not frequency[0] * (1 - EDGE_TOLERANCE) <= point <= frequency[-1] * (1 + EDGE_TOLERANCE):
            raise MeasureError(f"{path}: sweep does not reach {point / 1e6:g} MHz")
        supply = abs(interpolate(point, frequency, columns["supply"]))
        output = max(abs(interpolate(point, frequency, columns[name])) for name in ("out_i", "out_q"))
        if output == 0:
            raise MeasureError(f"{path}: no output at {point / 1e6:g} MHz, rejection undefined")
        figures[f"supply_gain_{label}_db"] = db(output / supply)
    return figures


SWITCH_TONE = 8e6
SWITCH_POINTS = 256
SETTLE_BAND = 0.01
# The final value is the mean over the last two periods of the tone before the next step.
FINAL_STRETCH = 2 / SWITCH_TONE
# The two halves of that stretch must agree within a tenth of the band, so that a slow drift that
# happens to stay inside the band does not pass as settled.
DRIFT_SHARE = 0.1
STEP_GUARD = 5e-9
MODE_SWING = 0.5


def mode_steps(time, mode, path):
    # mid-edge times of the mode line's rising and falling steps
    if mode.max() - mode.min() < MODE_SWING:
        raise MeasureError(f"{path}: the mode line swings {mode.max() - mode.min():.3g} V, "
                           f"less than {MODE_SWING:g} V")
    half = (mode.max() + mode.min()) / 2
    above = mode > half
    changes = np.nonzero(above[:-1] != above[1:])[0]
    if changes.size != 2 or above[changes[0]]:
        raise MeasureError(f"{path}: the mode line must rise once and then fall once "
                           f"({changes.size} steps found)")
    steps = []
    for index in changes:
        fraction = (half - mode[index]) / (mode[index + 1] - mode[index])
        steps.append(time[index] + fraction * (time[index + 1] - time[index]))
    return steps


def period_mean(time, values, period):
    # centred sliding mean over exactly one period, on a uniform grid
    step = period / SWITCH_POINTS
    grid = time[0] + step * np.arange(int((time[-1] - time[0]) / step) + 1)
    samples = np.interp(grid, time, values)
    sums = np.concatenate(([0.0], np.cumsum(samples)))
    means = (sums[SWITCH_POINTS:] - sums[:-SWITCH_POINTS]) / SWITCH_POINTS
    return grid[:means.size] + (SWITCH_POINTS - 1) * step / 2, means


def settling(time, values, start, end, name):
    # time from start until the values stay within the band about the final value
    inside = (time >= start) & (time <= end)
    time, values = time[inside], values[inside]
    if end - start < 2 * FINAL_STRETCH or time.size < 4:
        raise MeasureError(f"{name}: only {(end - start) * 1e9:.0f} ns after the step, "
                           f"need {2 * FINAL_STRETCH * 1e9:.0f} ns")
    stretch = time >= end - FINAL_STRETCH
    final = values[stretch].mean()
    band = SETTLE_BAND * abs(final)
    if band == 0:
        raise MeasureError(f"{name}: final value is zero, the band is undefined")

    middle = end - FINAL_STRETCH / 2
    drift = abs(values[stretch & (time < middle)].mean() - values[stretch & (time >= middle)].mean())
    if drift > DRIFT_SHARE * band:
        raise MeasureError(f"{name}: still drifting, {drift:.3g} between the halves of the last "
                           f"{FINAL_STRETCH * 1e9:.0f} ns against a band of {band:.3g}")

    deviation = np.abs(values - final)
    outside = np.nonzero(deviation > band)[0]
    if outside.size == 0:
        return 0.0, final, deviation.max()
    last = int(outside[-1])
    if time[last] >= end - FINAL_STRETCH:
        raise MeasureError(f"{name}: does not stay within {100 * SETTLE_BAND:g} % of its final "
                           f"value before {end * 1e9:.0f} ns")
    fraction = (deviation[last] - band) / (deviation[last] - deviation[last + 1])
    settled = time[last] + fraction * (time[last + 1] - time[last])
    return settled - start, final, deviation.max()


def measure_mode_switch(folder):
    # The output common mode and the wanted amplitude |out_i + j out_q|, averaged over one period of
    # the tone to remove the image residue's ripple at twice the tone, after each step of the mode
    # line. Each step's segment ends just before the next step, or at the end of the record.
    path = folder / "mode_switch.dat"
    time, columns = read_table(path, "time", real_names=("out_i", "out_q", "out_cm", "mode"))
    rise, fall = mode_steps(time, columns["mode"], path)
    period = 1 / SWITCH_TONE
    amp_time, amplitude = period_mean(time, np.abs(columns["out_i"] + 1j * columns["out_q"]), period)

    figures = {}
    finals = {}
    for label, start, end in (("up", rise, fall - STEP_GUARD), ("down", fall, time[-1])):
        settle_cm, _, kick = settling(time, columns["out_cm"], start, end,
                                      f"{path}: common mode after the {label} step")
        amp_end = min(end - period / 2, amp_time[-1])
        settle_amp, finals[label], _ = settling(amp_time, amplitude, start, amp_end,
                                                f"{path}: wanted amplitude after the {label} step")
        figures[f"settle_cm_{label}_ns"] = settle_cm * 1e9
        figures[f"settle_amp_{label}_ns"] = settle_amp * 1e9
        figures[f"cm_kick_{label}_mv"] = kick * 1e3
    figures["settle_ns"] = max(figures[f"settle_{kind}_{label}_ns"]
                               for kind in ("cm", "amp") for label in ("up", "down"))
    figures["amp_default_mv"] = finals["down"] * 1e3
    figures["amp_mode_mv"] = finals["up"] * 1e3
    figures["amp_mode_db"] = db(finals["up"] / finals["down"])
    return figures


def tian_loop_gain(folder, stage):
    # Tian's formula holds for exactly this probe, with vx = v(cf) and iv = i(vt):
    #   vt cf cs dc 0 ac 1   (0 in the current run)
    #   it 0 cf dc 0 ac 0    (1 in the current run)
    # Reversing either source changes the signs, so the bench must not.
    voltage_path = folder / f"cmloop_s{stage}_v.dat"
    current_path = folder / f"cmloop_s{stage}_i.dat"
    frequency, voltage_run = read_table(voltage_path, "frequency", complex_names=("vx", "iv"))
    current_frequency, current_run = read_table(current_path, "frequency", complex_names=("vx", "iv"))
    check_same_grid(frequency, current_frequency, voltage_path, current_path)
    vp, ip = voltage_run["vx"], voltage_run["iv"]
    vi, ii = current_run["vx"], current_run["iv"]
    return frequency, -1 / (1 - 1 / (2 * (ip * vi - vp * ii) + vp + ii))


def measure_cmloop(folder):
    figures = {}
    margins = []
    for stage in CM_STAGES:
        frequency, loop_gain = tian_loop_gain(folder, stage)
        magnitude = np.log(np.abs(loop_gain))
        phase = np.unwrap(np.angle(loop_gain))
        if magnitude[0] < 0:
            raise MeasureError(f"stage {stage}: DC loop gain {db(abs(loop_gain[0])):.3g} dB is below 0 dB")
        # A loop that starts near 180 degrees would report a margin near 360, so it is rejected.
        if abs(phase[0]) > math.pi / 2:
            raise MeasureError(f"stage {stage}: loop gain phase {math.degrees(phase[0]):.1f} deg at "
                               f"{frequency[0]:g} Hz, expected near 0 (positive feedback or probe reversed)")

        above = magnitude >= 0
        crossings = np.nonzero(above[:-1] != above[1:])[0]
        if crossings.size == 0:
            raise MeasureError(f"stage {stage}: loop gain never crosses 0 dB up to {frequency[-1]:g} Hz")
        log_frequency = np.log(frequency)
        unity = []
        for index in crossings:
            fraction = magnitude[index] / (magnitude[index] - magnitude[index + 1])
            at = log_frequency[index] + fraction * (log_frequency[index + 1] - log_frequency[index])
            angle = phase[index] + fraction * (phase[index + 1] - phase[index])
            unity.append((math.exp(at), 180 + math.degrees(angle)))

        figures[f"dcgain_s{stage}_db"] = db(abs(loop_gain[0]))
        figures[f"ugf_s{stage}_mhz"] = unity[-1][0] / 1e6
        figures[f"pm_s{stage}_deg"] = min(margin for _, margin in unity)
        margins.append(figures[f"pm_s{stage}_deg"])
    figures["pm_min_deg"] = min(margins)
    return figures


def measure_stage_ac(ac_path, block="i"):
    # The I block's LP reaches out_I and its HP reaches out_Q inverted; the Q block's LP reaches
    # out_Q and its HP reaches out_I.
    drive = f"in_{block}"
    frequency, columns = read_table(ac_path, "frequency", complex_names=(drive, "out_i", "out_q"))
    if block == "i":
        lowpass = columns["out_i"] / columns[drive]
        highpass = -columns["out_q"] / columns[drive]
    else:
        lowpass = columns["out_q"] / columns[drive]
        highpass = columns["out_i"] / columns[drive]
    log_frequency = np.log(frequency)

    # lowpass corner
    lowpass_db = db(np.abs(lowpass))
    drop = lowpass_db[0] - lowpass_db
    below = np.nonzero(drop >= HALF_POWER_DB)[0]
    if below.size == 0:
        raise MeasureError(f"{ac_path}: lowpass never falls 3 dB below its low-frequency gain")
    index = int(below[0])
    fraction = (HALF_POWER_DB - drop[index - 1]) / (drop[index] - drop[index - 1])
    pole = math.exp(log_frequency[index - 1] + fraction * (log_frequency[index] - log_frequency[index - 1]))

    # image null
    ratio = np.abs(lowpass + 1j * highpass) / np.abs(lowpass - 1j * highpass)
    null, null_ratio = image_null(frequency, ratio, ac_path)
    lowpass_null = interpolate(null, frequency, lowpass)
    highpass_null = interpolate(null, frequency, highpass)

    if not frequency[0] <= BAND_HIGH <= frequency[-1]:
        raise MeasureError(f"{ac_path}: sweep does not reach 12 MHz")
    wanted_12 = interpolate(BAND_HIGH, frequency, lowpass - 1j * highpass)

    return {
        "lp_gain_db": lowpass_db[0],
        "lp_pole_mhz": pole / 1e6,
        "hp_gain_db": db(np.max(np.abs(highpass))),
        "null_mhz": null / 1e6,
        "null_irr_db": -db(null_ratio),
        "vector_error_pct": 100 * abs(highpass_null / (1j * lowpass_null) - 1),
        "gain_12mhz_db": db(abs(wanted_12)),
    }


def measure_stage_blocks(folder, stage):
    # The I block's figures keep their plain names; the vector error is printed for both blocks,
    # and its plain name takes the worse of the two.
    figures = measure_stage_ac(folder / f"stage{stage}_ac.dat")
    q_block = measure_stage_ac(folder / f"stage{stage}_acq.dat", block="q")
    figures["null_q_mhz"] = q_block["null_mhz"]
    figures["vector_error_i_pct"] = figures["vector_error_pct"]
    figures["vector_error_q_pct"] = q_block["vector_error_pct"]
    figures["vector_error_pct"] = max(figures["vector_error_i_pct"], figures["vector_error_q_pct"])
    return figures


def measure_one_stage(folder, stage):
    figures = measure_stage_blocks(folder, stage)

    im3_dbc, _, time, columns = two_tone(folder / f"stage{stage}_im3.dat", extra=("split",))
    start = time[-1] - IM3_WINDOW
    split = np.concatenate(([np.interp(start, time, columns["split"])], columns["split"][time > start]))

    figures["stage_im3_dbc"] = im3_dbc
    figures["split_swing_mv"] = 0.5 * (split.max() - split.min()) * 1e3
    return figures


def measure_null(folder):
    # stage 2 alone in the trim bench's deck
    return measure_stage_ac(folder / "stage2_ac.dat")


def read_figures(path):
    # lines of 'name = number', as ngspice's 'print line' writes them
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        if not equals or not name.strip():
            raise MeasureError(f"{path}: line {number}: not 'name = number'")
        figures[name.strip().lower()] = parse_number(value.strip(), path, number)
    return figures


def split_node(path, stages=SPLIT_STAGES):
    # Shares of each split node's capacitance, and the margins of its diode and cascode.
    values = read_figures(path)
    for key in ["tran_run"] + [f"{name}_s{stage}" for stage in stages for name in SPLIT_VALUES]:
        if key not in values:
            raise MeasureError(f"{path}: {key} missing")
    if values["tran_run"] not in (0.0, 1.0):
        raise MeasureError(f"{path}: tran_run is {values['tran_run']:g}, not 0 or 1")
    figures = {}
    for stage in stages:
        cmim, gate, rest = (values[f"{name}_s{stage}"] for name in ("cmim", "gate", "rest"))
        if min(cmim, gate, rest) < 0 or cmim <= 0:
            raise MeasureError(f"{path}: stage {stage} has a negative or no capacitance")
        total = cmim + gate + rest
        figures[f"split_c_pf_s{stage}"] = total * 1e12
        figures[f"split_cmim_pct_s{stage}"] = 100 * cmim / total
        figures[f"split_gate_pct_s{stage}"] = 100 * gate / total
        figures[f"split_rest_pct_s{stage}"] = 100 * rest / total
        figures[f"split_gm_pole_mhz_s{stage}"] = values[f"gm_s{stage}"] / (2 * math.pi * total) / 1e6
        figures[f"margin_diode_mv_s{stage}"] = 1e3 * values[f"margin_diode_s{stage}"]
        figures[f"margin_cascode_mv_s{stage}"] = 1e3 * values[f"margin_cascode_s{stage}"]
    return values["tran_run"] == 1.0, figures


def measure_stage(folder):
    # A run with tran=0 has no two-tone records, and then gives no IM3 or swing figures.
    with_tran, figures = split_node(folder / "stage_op.txt")
    for stage in (1, 2, 3):
        if with_tran:
            stage_figures = measure_one_stage(folder, stage)
        else:
            stage_figures = measure_stage_blocks(folder, stage)
        for name, value in stage_figures.items():
            figures[f"{name}_s{stage}"] = value
    return figures


def read_show(path):
    # ngspice's 'show' prints a group of columns for each model kind and cuts names to 21 characters.
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    devices = []
    kind = None
    group = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        tokens = line.split()
        if not tokens:
            continue
        if line.rstrip().endswith("loaded with OSDI"):
            kind = tokens[0].rstrip(":")
            group = []
            continue
        if kind != "PSP103VA":
            continue
        if tokens[0] == "device":
            group = [(name, {}) for name in tokens[1:]]
            devices += group
        elif tokens[0] in ("vds", "vdss", "ids"):
            if len(tokens) - 1 != len(group):
                raise MeasureError(f"{path}: line {number}: {len(tokens) - 1} values for {len(group)} devices")
            for (_, values), token in zip(group, tokens[1:]):
                values[tokens[0]] = parse_number(token, path, number)
    if not devices:
        raise MeasureError(f"{path}: no MOS device listed")
    for name, values in devices:
        if "vds" not in values or "vdss" not in values:
            raise MeasureError(f"{path}: {name} has no vds or vdss")
    return devices


def read_listing(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    names = []
    for line in path.read_text().splitlines():
        head, colon, rest = line.partition(":")
        if colon and head.strip().isdigit() and rest.split() and ".nsg13_lv_" in rest.split()[0]:
            names.append(rest.split()[0].lower())
    if not names:
        raise MeasureError(f"{path}: no MOS device listed")
    return names


def rest_margins(show_path, listing_path, currents=None):
    # 'show' walks the devices in the reverse of the listing's order; each cut name is checked.
    devices = read_show(show_path)
    names = list(reversed(read_listing(listing_path)))
    if len(names) != len(devices):
        raise MeasureError(f"{show_path}: {len(devices)} devices, the listing has {len(names)}")
    margins = {}
    for full, (cut, values) in zip(names, devices):
        if not full.startswith(cut.lower()):
            raise MeasureError(f"{show_path}: '{cut}' is not the listing's '{full}'")
        margins[full] = 1e3 * (abs(values["vds"]) - abs(values["vdss"]))
        if currents is not None:
            if "ids" not in values:
                raise MeasureError(f"{show_path}: {cut} has no ids")
            currents[full] = values["ids"]
    return margins


def block_of(name):
    parts = name.split(".")
    # n.x1.xc.BLOCK.device...
    if len(parts) < 5 or parts[3] not in BLOCKS:
        raise MeasureError(f"device {name} is in no known block")
    return BLOCKS[parts[3]]


def measure_headroom(folder):
    currents = {}
    margins = rest_margins(folder / "headroom_rest.txt", folder / "headroom_listing.txt", currents)
    switched = {device: name for name in margins for device in SWITCHED_UNITS if f".{device}." in name}
    if switched:
        off = {device for device, name in switched.items() if abs(currents[name]) < OFF_CURRENT}
        if len(switched) != len(SWITCHED_UNITS) or not any(off == set(pair) for pair in SWITCHED_PAIRS):
            raise MeasureError(f"mode units off: {', '.join(sorted(off)) or 'none'} of "
                               f"{', '.join(sorted(switched))}; exactly one pair must be off")
    figures = {}
    worst = {}
    for name, margin in margins.items():
        if any(f".{device}." in name for device in TRIODE_BY_DESIGN):
            continue
        if any(f".{device}." in name for device in SWITCHED_UNITS) and abs(currents[name]) < OFF_CURRENT:
            continue
        block = block_of(name)
        if block not in worst or margin < worst[block][0]:
            worst[block] = (margin, name)
    for block in BLOCKS.values():
        if block not in worst:
            raise MeasureError(f"no device of block {block} in the listing")
        figures[f"rest_{block}_mv"] = worst[block][0]
    figures["rest_min_mv"] = min(margin for margin, _ in worst.values())

    peak_path = folder / "headroom_peak.dat"
    if not peak_path.is_file():
        raise MeasureError(f"{peak_path}: missing")
    header = next((line.split() for line in peak_path.read_text().splitlines() if line.strip()), [])
    if len(header) < 2:
        raise MeasureError(f"{peak_path}: no margin columns")
    time, columns = read_table(peak_path, "time", real_names=tuple(name.lower() for name in header[1:]))
    _, window = uniform_window(time, columns, HEADROOM_WINDOW, HEADROOM_SHORTEST, IM3_POINTS, peak_path)
    peak = {name: 1e3 * values.min() for name, values in window.items()}
    figures["peak_s3_mv"] = min(peak.values())

    table = folder / "headroom_table.txt"
    rows = sorted(margins.items(), key=lambda item: item[1])
    table.write_text("".join(f"{margin:9.1f} mV  {name}\n" for name, margin in rows)
                     + "".join(f"{margin:9.1f} mV  peak {name}\n" for name, margin in sorted(peak.items(), key=lambda item: item[1])))
    for block, (margin, name) in sorted(worst.items()):
        print(f"headroom: {block} worst at rest {margin:.1f} mV ({name})", file=sys.stderr)
    name = min(peak, key=peak.get)
    print(f"headroom: stage 3 worst at the peak {peak[name]:.1f} mV ({name})", file=sys.stderr)
    return figures


def measure_stage3(folder):
    # Stage 3 is a two-input, two-output network. The wanted and image runs give two independent
    # drives at its inputs, so its matrix is solved at each frequency and then driven with pure
    # wanted (Q = -jI) and pure image (Q = +jI) sequences.
    frequency, first, second, wanted_path = read_sequence_runs(folder, "stage3")

    inputs = np.stack([np.stack([first["in_i"], second["in_i"]], axis=-1),
                       np.stack([first["in_q"], second["in_q"]], axis=-1)], axis=-2)
    outputs = np.stack([np.stack([first["out_i"], second["out_i"]], axis=-1),
                        np.stack([first["out_q"], second["out_q"]], axis=-1)], axis=-2)
    determinant = np.abs(np.linalg.det(inputs))
    scale = np.abs(inputs).max(axis=(-2, -1)) ** 2
    if np.any(determinant < 1e-6 * scale):
        raise MeasureError(f"{wanted_path}: the two runs do not drive stage 3 independently")
    matrix = outputs @ np.linalg.inv(inputs)

    wanted = matrix @ np.array([1, -1j])
    image = matrix @ np.array([1, 1j])
    ratio = np.maximum(np.abs(image[:, 0]) / np.abs(wanted[:, 0]),
                       np.abs(image[:, 1]) / np.abs(wanted[:, 1]))
    null, null_ratio = image_null(frequency, ratio, wanted_path)
    gain = interpolate(null, frequency, np.abs(wanted[:, 0]))
    return {
        "null_mhz": null / 1e6,
        "null_irr_db": -db(null_ratio),
        "null_gain_db": db(gain),
    }


KINDS = {
    "ac": measure_ac,
    "band": measure_band,
    "tran": measure_tran,
    "im3": measure_im3,
    "noise": measure_noise,
    "supply": measure_supply,
    "mode_switch": measure_mode_switch,
    "cmloop": measure_cmloop,
    "stage": measure_stage,
    "null": measure_null,
    "stage3": measure_stage3,
    "headroom": measure_headroom,
}


def check_finite(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"figure {name} is not finite")


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {float(value):.7g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the figures of one bench as 'name = number'.")
    parser.add_argument("kind", choices=sorted(KINDS))
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    try:
        if args.dir:
            folder = Path(args.dir)
        elif os.environ.get("SIGNOFF_DIR"):
            folder = Path(os.environ["SIGNOFF_DIR"])
        else:
            raise MeasureError("SIGNOFF_DIR is not set and no --dir was given")
        if not folder.is_dir():
            raise MeasureError(f"{folder}: run folder does not exist")
        with np.errstate(all="raise", under="ignore"):
            figures = KINDS[args.kind](folder)
        check_finite(figures)
    except (MeasureError, FloatingPointError) as error:
        print(f"measure.py {args.kind}: error: {error}", file=sys.stderr)
        return 1

    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
