#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from centring import CODES, RESET_CODE, CentringError, typed_code  # noqa: E402
from measure import TRAN_RUNS, TRAN_TONES, MeasureError, measure_tran, signoff_environment  # noqa: E402

DECK = Path("benches/trim_write.sp")
COSIM_SOURCES = (Path("rtl/ppf_trim_cosim.sv"), Path("rtl/ppf_trim.sv"))
COSIM_IMAGE = "ppf_trim_cosim.vvp"
# The bias is in its default mode with mode at 0 V, so the register must reset to it.
DEFAULT_MODE = 0
MODES = 2
# the register's outputs inside the frame and after it, with the number of values of each
READS = {"code_before": CODES, "code_held": CODES, "mode_before": MODES, "mode_held": MODES}


class WriteError(Exception):
    pass


# DECKS

def deck_text(template, root, header, netlist, settings):
    # The run's header and netlist come first. The settings follow the deck, where ngspice takes
    # the last definition of a parameter.
    lines = template.read_text().rstrip().splitlines()
    if len(lines) < 2 or lines[-1].strip().lower() != ".end":
        raise WriteError(f"{template}: the last line is not .end")
    body = "\n".join(lines[1:-1]).replace("$ROOT", str(root))
    params = " ".join(f"{name}={value}" for name, value in settings.items())
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", body,
                      f".param {params}", ".end", ""])


def read_code(log_text, log_path, name):
    values = re.findall(rf"^{name} = (\S+)$", log_text, re.MULTILINE)
    if len(values) != 1:
        raise WriteError(f"{log_path}: {len(values)} '{name}' lines, expected one")
    try:
        code = float(values[0])
    except ValueError:
        raise WriteError(f"{log_path}: {name} '{values[0]}' is not a number") from None
    if code != round(code) or not 0 <= code < READS[name]:
        raise WriteError(f"{log_path}: {name} {code:g} is not a value from 0 to {READS[name] - 1}")
    return int(code)


def written_code(code, corner, mode=DEFAULT_MODE):
    # Where the centring code is the reset code (tt) and the mode is the default one, writing them
    # would change nothing on the outputs, so the code one step up is written instead. 18 (10010)
    # against 17 (10001) clears one bit and sets another, and one step keeps the poles within half
    # a step of centred at either side, where the band rows still hold. In the high-rejection
    # mode the mode bit changes, and the centring code itself is written.
    if code:
        try:
            value = float(code)
        except ValueError:
            raise WriteError(f"code '{code}' is not a number") from None
    else:
        value = typed_code(corner)
        if value == RESET_CODE and mode == DEFAULT_MODE:
            value += 1
    if value != round(value) or not 0 <= value < CODES:
        raise WriteError(f"code {value:g} is not a 5-bit code")
    return int(value)


def written_mode(mode):
    # The mode is the run's parameter, the default mode when none is given.
    if not mode:
        return DEFAULT_MODE
    try:
        value = float(mode)
    except ValueError:
        raise WriteError(f"mode '{mode}' is not a number") from None
    if value not in (0, 1):
        raise WriteError(f"mode {value:g} is neither 0 nor 1")
    return int(value)


def tone_settings(tones):
    # deck parameters of one tran run: the wanted tone on fw, the image tone on fi
    settings = {"won": 0, "ion": 0}
    for sequence, label in tones.items():
        key = {"wanted": "w", "image": "i"}[sequence]
        settings[f"f{key}"] = f"{TRAN_TONES[label]:g}"
        settings[f"{key}on"] = 1
    return settings


def code_error(before, held, written):
    # Each word is a (mode, code) pair. Inside the frame the reset word must hold.
    reset = (DEFAULT_MODE, RESET_CODE)
    return sum(abs(value - wanted) for word, target in ((before, reset), (held, written))
               for value, wanted in zip(word, target))


# RUNS

def compile_register(root, folder):
    result = subprocess.run(["iverilog", "-g2012", "-o", COSIM_IMAGE]
                            + [str(root / source) for source in COSIM_SOURCES],
                            cwd=folder, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise WriteError(f"iverilog exited with {result.returncode}, see {folder / 'iverilog.log'}")


def simulate(root, folder, run_name, header, netlist, settings):
    # Each tone run is its own ngspice process, because d_cosim cannot start Icarus twice.
    run = folder / run_name
    run.mkdir(parents=True, exist_ok=True)
    (run / COSIM_IMAGE).write_bytes((folder / COSIM_IMAGE).read_bytes())
    (run / "run.sp").write_text(deck_text(root / DECK, root, header, netlist, settings))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, capture_output=True, text=True)
    log_text = result.stdout + result.stderr
    (run / "run.log").write_text(log_text)
    if result.returncode != 0 or re.search(r"(?im)^\s*error", log_text):
        raise WriteError(f"{run / 'run.sp'}: ngspice failed (exit {result.returncode}), see run.log")
    return run, {name: read_code(log_text, run / "run.log", name) for name in READS}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the mode and the trim code through ppf_trim after a "
                                                 "reset release and measure the filter's image rejection.")
    parser.parse_args(argv)

    try:
        folder, header, netlist = signoff_environment()
        root = Path.cwd()
        folder = Path(folder).resolve()
        mode = written_mode(os.environ.get("SIGNOFF_MODE"))
        code = written_code(os.environ.get("SIGNOFF_CODE"), os.environ.get("SIGNOFF_CORNER", ""), mode)
        settings = {"code": code, "mode": mode}

        compile_register(root, folder)
        reads = {}
        for run_name, tones in TRAN_RUNS.items():
            run, reads[run_name] = simulate(root, folder, run_name, header, netlist,
                                            {**settings, **tone_settings(tones)})
            (folder / f"tran_{run_name}.dat").write_bytes((run / "tran_run.dat").read_bytes())
        if any(values != reads["mixed"] for values in reads.values()):
            raise WriteError(f"the runs hold different words: {reads}")
        with np.errstate(all="raise", under="ignore"):
            figures = measure_tran(folder)
    except (WriteError, CentringError, MeasureError, FloatingPointError, OSError) as error:
        print(f"trim_write.py: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.7g}")
    values = reads["mixed"]
    for name in READS:
        print(f"{name} = {values[name]}")
    print(f"code_written = {code}")
    print(f"mode_written = {mode}")
    before = (values["mode_before"], values["code_before"])
    held = (values["mode_held"], values["code_held"])
    print(f"code_error = {code_error(before, held, (mode, code))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
