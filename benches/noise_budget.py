#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import (BLOCKS, MeasureError, band_grid, check_same_grid, interpolate, measure_noise,  # noqa: E402
                     read_table)

DEVICES_FILE = "noise_devices.raw"
TOTAL = "onoise"
# The shares must add to the total within this fraction of its power.
CLOSURE = 1e-6

# Roles by device path inside a block: stages 1 and 2 are ppf_stage (x0) around two ppf_lhfd
# halves (xi, xq) and ppf_cmfb (xcm), and stage 3 is flat.
ROLES = (
    ("input pair", r"x0\.x[iq]\.xmi[pn]|xin[iq][pn]\d"),
    ("tails", r"x0\.x[iq]\.xmt[pn]|xtl[iq][pn]\d"),
    ("degeneration", r"x0\.x[iq]\.xrs|xrs[iq]"),
    ("input diodes", r"x0\.x[iq]\.xmd[pn]\d|xdi[iq][pn]\d"),
    ("split copies", r"x0\.x[iq]\.xms[pn]\d|xsc[iq][pn]"),
    ("split diodes", r"x0\.x[iq]\.xml[pn]\d|xsd[iq][pn]\d"),
    ("LP copies", r"x0\.x[iq]\.xmo[pn]\d|xlp[iq][pn]\d"),
    ("HP copies", r"x0\.x[iq]\.xmh[pn]\d|xhp[iq][pn]\d"),
    ("subtraction copies", r"x0\.x[iq]\.xmk[pn]\d|xhn[iq][pn]\d"),
    ("cascodes", r"x0\.x[iq]\.xm[dslohk][pn]c|x0\.xm[fg]\dc|x(dic|scc|sdc|lpc|hpc|hnc|ofc|ogc)[iq][pn]"),
    ("output sources", r"x0\.xm[fg]\d|xo[fg][iq][pn]"),
    ("split capacitors", r"x0\.x[iq]\.xc[pn]\d?|xcs[iq][pn]\d"),
    ("loads", r"x0\.xrl\d|xrl[iq][pn]"),
    ("CMFB", r"x0\.xcm\.\w+|xc(ea|eb|et|la|lb|rz|cc)"),
    ("reference and bias", r"x0\.xm(r\d|bs|bp|cp|cn|cs|cq|os|osc|od|odc|rs|rd)|x0\.xr(cn|cp|c1|c2)|xrd\d|"
                           r"xb(s|p|cp|cn|rn|cs|cq|rp|os|oc|od|odc)"),
)


class BudgetError(Exception):
    pass


# RAW FILE

def read_raw(path):
    # ngspice's ascii raw file: a header, the variable list, then each point as its index and values
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path}: missing")
    lines = path.read_text().splitlines()
    header = {}
    for number, line in enumerate(lines):
        if line == "Variables:":
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    else:
        raise BudgetError(f"{path}: no variable list")
    if header.get("Flags") != "real":
        raise BudgetError(f"{path}: flags '{header.get('Flags')}', expected real")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise BudgetError(f"{path}: no variable or point count") from None

    names = [line.split()[1] for line in lines[number + 1:number + 1 + count] if len(line.split()) >= 2]
    values_at = number + 1 + count
    if len(names) != count or values_at >= len(lines) or lines[values_at] != "Values:":
        raise BudgetError(f"{path}: variable list does not hold {count} names")
    tokens = " ".join(lines[values_at + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise BudgetError(f"{path}: {len(tokens)} values, expected {points * (count + 1)}")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise BudgetError(f"{path}: a value is not a number") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise BudgetError(f"{path}: points are not numbered 0 to {points - 1}")
    return names, table[:, 1:]


def device_densities(names, table, path):
    # Each device's total (onoise_DEVICE) is followed by its own sources (onoise_DEVICE_flicker, ...).
    if names[0] != "frequency" or TOTAL not in names:
        raise BudgetError(f"{path}: no frequency or {TOTAL} vector")
    devices = {}
    last = None
    for index, name in enumerate(names):
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        if last and name.startswith(f"onoise_{last}_"):
            continue
        last = name[len("onoise_"):]
        if last in devices:
            raise BudgetError(f"{path}: device {last} given twice")
        devices[last] = table[:, index]
    if not devices:
        raise BudgetError(f"{path}: no device contributions (the noise analysis needs a points-per-summary)")
    return table[:, 0], table[:, names.index(TOTAL)], devices


# ROLES

def stage_and_role(device):
    # KIND.x1.xc.BLOCK.PATH.ELEMENT: n for the kit's OSDI devices, r for a cmim's plate resistance
    parts = device.split(".")
    if len(parts) < 6 or parts[0] not in ("n", "r") or parts[1:3] != ["x1", "xc"] or parts[3] not in BLOCKS:
        raise BudgetError(f"device {device} is in no known block")
    stage = BLOCKS[parts[3]]
    path = ".".join(parts[4:-1])
    if stage == "bias":
        return stage, "reference and bias"
    for role, pattern in ROLES:
        if re.fullmatch(pattern, path):
            return stage, role
    raise BudgetError(f"device {device}: no role for '{path}'")


# BUDGET

def input_powers(folder):
    # Every device's output density referred to the input by the wanted gain and integrated over
    # the band, exactly as measure.py's noise figure does with the total.
    raw_path = folder / DEVICES_FILE
    gain_path = folder / "noise_gain.dat"
    names, table = read_raw(raw_path)
    frequency, total, devices = device_densities(names, table, raw_path)
    gain_frequency, gain = read_table(gain_path, "frequency", complex_names=("in_i", "out_i"))
    check_same_grid(frequency, gain_frequency, raw_path, gain_path)

    grid = band_grid(frequency, raw_path)
    gain_squared = np.abs(gain["out_i"] / gain["in_i"]) ** 2

    def power(density):
        return np.trapezoid(interpolate(grid, frequency, density ** 2 / gain_squared), grid)

    powers = {device: power(density) for device, density in devices.items()}
    total_power = power(total)
    if abs(sum(powers.values()) - total_power) > CLOSURE * total_power:
        raise BudgetError(f"{raw_path}: the devices add to {1e6 * math.sqrt(sum(powers.values())):.3f} uV, "
                          f"the total is {1e6 * math.sqrt(total_power):.3f} uV")
    return powers


def budget(powers):
    by_stage, by_role, by_both = {}, {}, {}
    for device, power in powers.items():
        stage, role = stage_and_role(device)
        by_stage[stage] = by_stage.get(stage, 0.0) + power
        by_role[role] = by_role.get(role, 0.0) + power
        by_both[stage, role] = by_both.get((stage, role), 0.0) + power
    return by_stage, by_role, by_both


def rms_uv(power):
    return 1e6 * math.sqrt(power)


def print_table(title, groups, total):
    print(f"{title:28} {'uV':>8} {'share':>7}")
    for name, power in sorted(groups.items(), key=lambda item: -item[1]):
        label = " ".join(name) if isinstance(name, tuple) else name
        print(f"{label:28} {rms_uv(power):8.2f} {100 * power / total:6.1f}%")
    print()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Input-referred noise over 4 to 12 MHz by stage and device role, "
                                                 "from one run of the noise bench.")
    parser.add_argument("folder", help="run folder of the noise bench")
    parser.add_argument("--detail", action="store_true", help="also by stage and role together")
    args = parser.parse_args(argv)

    folder = Path(args.folder)
    try:
        with np.errstate(all="raise", under="ignore"):
            powers = input_powers(folder)
            by_stage, by_role, by_both = budget(powers)
            bench = measure_noise(folder)["vin_rms_uv"]
    except (BudgetError, MeasureError, FloatingPointError, OSError) as error:
        print(f"noise_budget.py: error: {error}", file=sys.stderr)
        return 1

    total = sum(powers.values())
    print_table("stage", by_stage, total)
    print_table("role", by_role, total)
    if args.detail:
        print_table("stage and role", by_both, total)
    resistors = [device for device in powers if device.endswith(".nr1")]
    noisy = [device for device in resistors if powers[device] > 0]
    print(f"rppd resistors: {len(noisy)} of {len(resistors)} contribute, "
          f"{rms_uv(sum(powers[device] for device in noisy)):.2f} uV")
    print(f"shares added in power: {rms_uv(total):.2f} uV")
    print(f"noise bench figure (vin_rms_uv): {bench:.2f} uV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
