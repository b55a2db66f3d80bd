#!/usr/bin/env python3
import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "ppf.toml"
REGISTER = ROOT / "rtl" / "ppf_trim.sv"
LIMITS = ROOT / "signoff" / "ppf.limits.toml"
CODES = 32
TRIM_TEMPERATURE = 27.0
KINDS = {"centred": "centring code", "mode": "code found at 27 C for the high-rejection mode"}


class CentringError(Exception):
    pass


def reset_code(register=REGISTER):
    # The register's reset value is the one definition of the untrimmed code.
    path = Path(register)
    try:
        text = path.read_text()
    except OSError as error:
        raise CentringError(f"{path}: {error}") from None
    found = re.findall(r"localparam\s+logic\s*\[4:0\]\s*RESET_CODE\s*=\s*5'd(\d+)\s*;", text)
    if len(found) != 1:
        raise CentringError(f"{path}: {len(found)} RESET_CODE definitions, expected one")
    return int(found[0])


RESET_CODE = reset_code()


def typed_codes(config=CONFIG, kind="centred"):
    # signoff reads the codes from the 'at' of the rows at those codes, so those rows are where
    # they are typed: the centring codes in the rows named *_centred_CORNER (at tt the poles are
    # centred at the reset code), and the codes that the trim search finds at 27 C in the
    # high-rejection mode's rows, named *_mode_CORNER, at mode = 1.
    if kind not in KINDS:
        raise CentringError(f"unknown kind of code '{kind}'")
    path = Path(config)
    try:
        rows = tomllib.loads(path.read_text()).get("spec", [])
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CentringError(f"{path}: {error}") from None

    codes = {"tt": RESET_CODE} if kind == "centred" else {}
    for row in rows:
        name = str(row.get("name", ""))
        at = row.get("at", {})
        if f"_{kind}_" not in name or not isinstance(at, dict) or "code" not in at:
            continue
        corners = row.get("corners")
        code = at["code"]
        if not isinstance(corners, list) or len(corners) != 1:
            raise CentringError(f"{path}: row {name} is at a typed code but not at exactly one corner")
        corner = corners[0]
        if not name.endswith(f"_{kind}_{corner}"):
            raise CentringError(f"{path}: row {name} does not name its corner {corner}")
        if kind == "mode" and at.get("mode") != 1:
            raise CentringError(f"{path}: row {name} is not in the high-rejection mode (mode = 1)")
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
            raise CentringError(f"{path}: row {name}: code {code!r} is not a 5-bit code")
        if codes.setdefault(corner, code) != code:
            raise CentringError(f"{path}: row {name}: code {code} at {corner}, another row has {codes[corner]}")
    if len(codes) <= (1 if kind == "centred" else 0):
        raise CentringError(f"{path}: no row at a {KINDS[kind]}")
    return codes


def typed_code(corner, config=CONFIG, kind="centred"):
    codes = typed_codes(config, kind)
    if corner not in codes:
        raise CentringError(f"{config}: no {KINDS[kind]} for corner '{corner}' (has {', '.join(codes)})")
    return codes[corner]


def search_kind(corner, temperature, limits=LIMITS):
    # A search at the corner's own temperature centres its poles there. The high-rejection mode is
    # trimmed once at 27 C, so a search at 27 C at another corner finds the mode's code.
    path = Path(limits)
    try:
        corners = tomllib.loads(path.read_text()).get("corner", [])
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CentringError(f"{path}: {error}") from None
    own = [entry.get("temp") for entry in corners if entry.get("name") == corner]
    if len(own) != 1 or not isinstance(own[0], (int, float)):
        raise CentringError(f"{path}: no single temperature for corner '{corner}'")
    try:
        temperature = float(temperature)
    except (TypeError, ValueError):
        raise CentringError(f"temperature '{temperature}' is not a number") from None
    if temperature == own[0]:
        return "centred"
    if temperature == TRIM_TEMPERATURE:
        return "mode"
    raise CentringError(f"a trim search at {temperature:g} C at {corner} ({own[0]:g} C) has no typed code")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the centring code of a corner, as the rows of signoff/ppf.toml use it.")
    parser.add_argument("corner")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--mode", action="store_true", help="the code found at 27 C, which the high-rejection mode's rows use")
    args = parser.parse_args(argv)
    try:
        print(typed_code(args.corner, args.config, "mode" if args.mode else "centred"))
    except CentringError as error:
        print(f"centring.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
