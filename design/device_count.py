#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from quiet_cells import MISMATCH_DEVICES, PLAIN_DEVICES, QuietError, model_index, statements, tokens  # noqa: E402

MOS_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}


class CountError(Exception):
    pass


def read_subcircuits(path):
    # ngspice keeps the first definition of a name, and so does this count.
    subcircuits = {}
    current = None
    for code, _ in statements(path):
        words = tokens(code)
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise CountError(f"{path}: .subckt {words[1]} inside .subckt {current}")
            current = words[1].lower()
            body = [] if current not in subcircuits else None
            if body is not None:
                subcircuits[current] = body
        elif keyword == ".ends":
            if current is None:
                raise CountError(f"{path}: .ends with no .subckt")
            current = None
        elif keyword.startswith("x") and current is not None and body is not None:
            index = model_index(words)
            if index < 1:
                raise CountError(f"{path}: no subcircuit name in: {code}")
            body.append(words[index].lower())
    if current is not None:
        raise CountError(f"{path}: .subckt {current} has no .ends")
    return subcircuits


def mos_count(subcircuits, name, path=()):
    # one device a MOS instance line, whatever its number of fingers
    if name in path:
        raise CountError(f"{name} instantiates itself")
    if name not in subcircuits:
        raise CountError(f"no .subckt {name}")
    count = 0
    for model in subcircuits[name]:
        if model in MOS_DEVICES:
            count += 1
        elif model in subcircuits:
            count += mos_count(subcircuits, model, path + (name,))
        elif model not in MISMATCH_DEVICES | PLAIN_DEVICES:
            raise CountError(f"'{model}' in {name} is neither a kit device nor a subcircuit")
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(description="Count the MOS devices that a netlist simulates under one "
                                                 "subcircuit, extracted fingers and schematic instances alike.")
    parser.add_argument("netlist", nargs="+", help="files read in order, as ngspice would")
    parser.add_argument("--top", required=True)
    args = parser.parse_args(argv)

    try:
        subcircuits = {}
        for path in args.netlist:
            for name, body in read_subcircuits(path).items():
                subcircuits.setdefault(name, body)
        count = mos_count(subcircuits, args.top.lower())
    except (CountError, QuietError, OSError) as error:
        print(f"device_count.py: error: {error}", file=sys.stderr)
        return 1
    print(f"mos_devices = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
