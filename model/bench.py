#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]
import measure  # noqa: E402
import ppf_model  # noqa: E402

STAGE_DECK = ROOT / "benches" / "stage.sp"
FILTER_DECK = ROOT / "benches" / "ac.sp"
STAGES = (1, 2, 3)
MISMATCH_SEEDS = tuple(range(1, 11))  # each run of the stage deck draws all three stages
MISMATCH_SECTIONS = ("mos", "res", "cap", "hbt")
WORKERS = 3
NOISE_POINTS = 81
# A fallback to a transient operating point can leave the self-biased bias off, so it fails too.
LOG_FAULTS = re.compile(r"\berror\b|\bfatal\b|aborted|doanalyses|timestep too small|transient op", re.IGNORECASE)


class BenchError(Exception):
    pass


# RUN ENVIRONMENT

def environment():
    names = {"folder": "SIGNOFF_DIR", "header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST"}
    paths = {}
    for key, name in names.items():
        value = os.environ.get(name)
        if not value:
            raise BenchError(f"{name} is not set; the model runs as a signoff command bench")
        path = Path(value)
        if not (path.is_dir() if key == "folder" else path.is_file()):
            raise BenchError(f"{name}: {value} does not exist")
        paths[key] = path
    return paths


# DECKS

def subcircuits(netlist_text):
    names = re.findall(r"^\s*\.subckt\s+(\S+)", netlist_text, re.MULTILINE | re.IGNORECASE)
    return {name.lower() for name in names}


def split_deck(text, defined):
    # The deck's circuit (no title, control block or .end) and its control block. Includes are
    # resolved from $ROOT, and those of cells that the run's netlist already defines are dropped.
    circuit = []
    control = []
    inside = False
    for line in text.splitlines()[1:]:
        word = line.split()[0].lower() if line.split() else ""
        if word == ".control":
            inside = True
            continue
        if word == ".endc":
            inside = False
            continue
        if inside:
            control.append(line)
            continue
        if word == ".end":
            break
        if word == ".include":
            path = Path(line.split(None, 1)[1].strip().strip("\"'").replace("$ROOT", str(ROOT)))
            if path.parent == ROOT / "cells" and path.stem.lower() in defined:
                continue
            line = f".include {path}"
        circuit.append(line)
    if inside:
        raise BenchError("deck has .control without .endc")
    return circuit, control


def sweep_line(control, name):
    lines = [line.strip() for line in control if line.split()[:1] == ["ac"]]
    if not lines:
        raise BenchError(f"{name}: no ac analysis in its control block")
    return lines[0]


def mismatch_header(text, seed):
    # A command runs once a corner, so each of its mismatch samples gets a copy of the header with
    # the kit's mismatch sections and a seed of its own, as signoff writes it for a sample of a deck.
    lines = []
    switched = set()
    seeded = False
    for line in text.splitlines():
        tokens = line.split()
        if len(tokens) == 3 and tokens[0].lower() == ".lib" and tokens[2].split("_")[0].lower() in MISMATCH_SECTIONS:
            section = tokens[2] + "_mismatch"
            library = Path(tokens[1])
            if not re.search(rf"^\s*\.lib\s+{re.escape(section)}\s*$", library.read_text(),
                             re.MULTILINE | re.IGNORECASE):
                raise BenchError(f"{library}: no section {section}")
            line = f".lib {library} {section}"
            switched.add(tokens[2].split("_")[0].lower())
        elif tokens[:1] and tokens[0].lower() in (".option", ".options") and re.search(r"\bseed=\d+", line):
            line = re.sub(r"\bseed=\d+", f"seed={seed}", line)
            seeded = True
        lines.append(line)
    if "mos" not in switched or not seeded:
        raise BenchError("header has no MOS library section or no seed option to vary")
    return "\n".join(lines) + "\n"


def stage_control(sweep, with_noise):
    lines = ["set num_threads=1", "set wr_vecnames", "set wr_singlescale", sweep]
    for stage in STAGES:
        lines += [f"let in_i = v(ip{stage}) - v(in{stage})",
                  f"let out_i = v(oip{stage}) - v(oin{stage})",
                  f"let out_q = v(oqp{stage}) - v(oqn{stage})",
                  f"wrdata stage{stage}_i.dat in_i out_i out_q"]

    # Noise runs before the drive moves to Q, while vip1N is the I input. The source resistors are
    # made noiseless, as in the noise bench, since inside the filter a stage is driven by the one
    # ahead, whose noise is counted there. Each noise analysis adds two plots (spectrum, then
    # integral), so stage N's spectrum is in plot noise(2N - 1).
    if with_noise:
        for stage in STAGES:
            lines += [f"alter r{leg}{stage} noisy = 0" for leg in ("ip", "in", "qp", "qn")]
            lines += [f"noise v(oip{stage},oin{stage}) vip1{stage} lin {NOISE_POINTS} "
                      f"{measure.BAND_LOW:g} {measure.BAND_HIGH:g}",
                      f"setplot noise{2 * stage - 1}",
                      "let onoise = onoise_spectrum",
                      f"wrdata stage{stage}_noise.dat onoise"]

    # Q drive, written in the I drive's columns so that the stage measurement reads the Q block
    for stage in STAGES:
        lines += [f"alter vip1{stage} acmag = 0", f"alter vin1{stage} acmag = 0",
                  f"alter vqp1{stage} acmag = 0.5", f"alter vqp1{stage} acphase = 0",
                  f"alter vqn1{stage} acmag = 0.5", f"alter vqn1{stage} acphase = 180"]
    lines.append(sweep)
    for stage in STAGES:
        lines += [f"let in_i = v(qp{stage}) - v(qn{stage})",
                  f"let out_i = v(oqp{stage}) - v(oqn{stage})",
                  f"let out_q = v(oin{stage}) - v(oip{stage})",
                  f"wrdata stage{stage}_q.dat in_i out_i out_q"]
    return lines


def nodesets(path):
    # node voltages of 'print all' after op, as "name = value" lines
    lines = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, value = line.partition(" = ")
        if not equals:
            raise BenchError(f"{path}: line {number}: not 'name = value'")
        if "#" in name:
            continue
        if not math.isfinite(measure.parse_number(value.strip(), path, number)):
            raise BenchError(f"{path}: line {number}: {name.strip()} is not finite")
        lines.append(f".nodeset v({name.strip()})={value.strip()}")
    if not lines:
        raise BenchError(f"{path}: no node voltage")
    return lines


def write_deck(folder, title, header, netlist, circuit, control):
    folder.mkdir(parents=True, exist_ok=True)
    text = [title, f".include {header}", f".include {netlist}", *circuit, ".control", *control, ".endc", ".end"]
    deck = folder / "run.sp"
    deck.write_text("\n".join(text) + "\n")
    return deck


def simulate(deck):
    log = deck.with_suffix(".log")
    with log.open("w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    faults = [line.strip() for line in log.read_text(errors="replace").splitlines() if LOG_FAULTS.search(line)]
    if result.returncode != 0 or faults:
        detail = faults[0] if faults else f"exit code {result.returncode}"
        raise BenchError(f"{deck}: {detail}")


# READING

def stage_blocks(folder, stage):
    figures = {}
    for block in ("i", "q"):
        figures[block] = measure.measure_stage_ac(folder / f"stage{stage}_{block}.dat")
    return figures


def stage_wanted_gain(folder, stage, frequency):
    # out_I for the wanted sequence: LP of the I block minus j HP of the Q block
    paths = [folder / f"stage{stage}_{block}.dat" for block in ("i", "q")]
    grid, drive_i = measure.read_table(paths[0], "frequency", complex_names=("in_i", "out_i"))
    grid_q, drive_q = measure.read_table(paths[1], "frequency", complex_names=("in_i", "out_q"))
    measure.check_same_grid(grid, grid_q, *paths)
    if frequency[0] < grid[0] or frequency[-1] > grid[-1]:
        raise BenchError(f"{paths[0]}: sweep does not cover the noise sweep")
    lowpass = drive_i["out_i"] / drive_i["in_i"]
    highpass = -drive_q["out_q"] / drive_q["in_i"]
    return measure.interpolate(frequency, grid, lowpass - 1j * highpass)


def stage_noise(folder, stage):
    # the stage's own noise referred to its input, V^2/Hz
    path = folder / f"stage{stage}_noise.dat"
    frequency, columns = measure.read_table(path, "frequency", real_names=("onoise",))
    if frequency.size != NOISE_POINTS or not (math.isclose(frequency[0], measure.BAND_LOW)
                                               and math.isclose(frequency[-1], measure.BAND_HIGH)):
        raise BenchError(f"{path}: not the {NOISE_POINTS}-point noise sweep over the band")
    return frequency, columns["onoise"] ** 2 / np.abs(stage_wanted_gain(folder, stage, frequency)) ** 2


def build_stages(figures):
    return [ppf_model.Stage(ppf_model.Block.from_stage_figures(figures[stage]["i"], f"stage {stage} I"),
                            ppf_model.Block.from_stage_figures(figures[stage]["q"], f"stage {stage} Q"))
            for stage in STAGES]


def stage_sigmas(nominal, samples):
    sigmas = []
    for number, stage in enumerate(nominal):
        ratios = [sample[number].i.ratios(sample[number].q) for sample in samples]
        sigmas.append(ppf_model.iq_sigmas(stage.i.ratios(stage.q), ratios))
    return sigmas


def write_columns(path, names, columns):
    lines = [" ".join(f"{name:<16}" for name in names)]
    lines += [" ".join(f"{value: .9e}" for value in row) for row in np.column_stack(columns)]
    path.write_text("\n".join(lines) + "\n")


# MAIN

def simulate_all(decks):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for future in [pool.submit(simulate, deck) for deck in decks]:
            future.result()


def run(folder, header, netlist):
    defined = subcircuits(netlist.read_text())
    stage_circuit, stage_original = split_deck(STAGE_DECK.read_text(), defined)
    filter_circuit, filter_control = split_deck(FILTER_DECK.read_text(), defined)
    sweep = sweep_line(stage_original, STAGE_DECK.name)

    # operating point and whole filter
    # Every stage deck starts from the nominal operating point as .nodeset. From zero the kit's MOS
    # models need about 850 gmin-stepping iterations, 20 s for each analysis; the nodesets only seed
    # Newton, and the solution is the same to nine digits.
    start = write_deck(folder / "operating_point", "ppf model, operating point of the stages", header,
                       netlist, stage_circuit, ["set num_threads=1", "op", "print all > nodes.txt"])
    whole = write_deck(folder / "filter", "ppf model, whole filter", header, netlist, filter_circuit,
                       filter_control)
    simulate_all([start, whole])
    seeded = stage_circuit + nodesets(folder / "operating_point" / "nodes.txt")

    # stages, nominal and mismatch samples
    decks = [write_deck(folder / "nominal", "ppf model, stages at the corner", header, netlist, seeded,
                        stage_control(sweep, with_noise=True))]
    header_text = header.read_text()
    for seed in MISMATCH_SEEDS:
        sample = folder / f"sample_{seed:02d}"
        sample.mkdir(parents=True, exist_ok=True)
        (sample / "header.spice").write_text(mismatch_header(header_text, seed))
        decks.append(write_deck(sample, f"ppf model, stages, mismatch seed {seed}", sample / "header.spice",
                                netlist, seeded, stage_control(sweep, with_noise=False)))
    simulate_all(decks)
    return evaluate(folder)


def evaluate(folder):
    # stage parameters and mismatch spreads
    nominal = {stage: stage_blocks(folder / "nominal", stage) for stage in STAGES}
    stages = build_stages(nominal)
    samples = [build_stages({stage: stage_blocks(folder / f"sample_{seed:02d}", stage) for stage in STAGES})
               for seed in MISMATCH_SEEDS]
    sigmas = stage_sigmas(stages, samples)

    # model against the whole filter
    model_db, model_hz = ppf_model.worst_band(stages)
    grid, _, filter_curve = measure.band_rejection(folder / "filter")
    worst = int(np.argmin(filter_curve))
    band = ppf_model.band()
    write_columns(folder / "model_curve.dat", ("frequency", "model_db"), (band, ppf_model.rejection_db(stages, band)))
    write_columns(folder / "filter_curve.dat", ("frequency", "filter_db"), (grid, filter_curve))

    # mismatch and noise
    draws = ppf_model.mismatch_draws(stages, sigmas)
    write_columns(folder / "model_mismatch.dat", ("draw", "worst_db"), (np.arange(1, draws.size + 1), draws))
    spread = ppf_model.spread(draws)
    noise = [stage_noise(folder / "nominal", stage) for stage in STAGES]
    noise_uv = 1e6 * ppf_model.input_noise_rms(stages, noise[0][0], [density for _, density in noise])

    figures = {"model_irr_db": model_db, "model_worst_mhz": model_hz / 1e6,
               "filter_irr_db": filter_curve[worst], "filter_worst_mhz": grid[worst] / 1e6,
               "agreement_db": abs(model_db - filter_curve[worst])}
    for stage, triple in zip(STAGES, sigmas):
        for block in ("i", "q"):
            figures[f"null_{block}_mhz_s{stage}"] = nominal[stage][block]["null_mhz"]
            figures[f"vector_error_{block}_pct_s{stage}"] = nominal[stage][block]["vector_error_pct"]
        for name, sigma in zip(("lowpass", "highpass", "pole"), triple):
            figures[f"{name}_sigma_pct_s{stage}"] = 100 * sigma
    figures.update({f"mismatch_{name}": value for name, value in spread.items()})
    figures["noise_uv"] = noise_uv
    return figures


def main():
    try:
        paths = environment()
        with np.errstate(all="raise", under="ignore"):
            figures = run(paths["folder"], paths["header"], paths["netlist"])
        measure.check_finite(figures)
    except (BenchError, measure.MeasureError, ppf_model.ModelError, FloatingPointError, OSError) as error:
        print(f"model bench: error: {error}", file=sys.stderr)
        return 1
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
