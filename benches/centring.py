#!/usr/bin/env python3
import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "ppf.toml"
REGISTER = ROOT / "rtl" / "ppf_trim.sv"
CODES = 32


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


def typed_codes(config=CONFIG):
    # signoff reads the centring codes from the 'at' of the rows at the centring codes, so those
    # rows are where they are typed. At tt the poles are centred at the reset code.
    path = Path(config)
    try:
        rows = tomllib.loads(path.read_text()).get("spec", [])
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CentringError(f"{path}: {error}") from None

    codes = {"tt": RESET_CODE}
    for row in rows:
        name = str(row.get("name", ""))
        at = row.get("at", {})
        if "centred" not in name or not isinstance(at, dict) or "code" not in at:
            continue
        corners = row.get("corners")
        code = at["code"]
        if not isinstance(corners, list) or len(corners) != 1:
            raise CentringError(f"{path}: row {name} is at a centring code but not at exactly one corner")
        corner = corners[0]
        if not name.endswith(f"_centred_{corner}"):
            raise CentringError(f"{path}: row {name} does not name its corner {corner}")
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
            raise CentringError(f"{path}: row {name}: code {code!r} is not a 5-bit code")
        if codes.setdefault(corner, code) != code:
            raise CentringError(f"{path}: row {name}: code {code} at {corner}, another row has {codes[corner]}")
    if len(codes) == 1:
        raise CentringError(f"{path}: no row at a centring code")
    return codes


def typed_code(corner, config=CONFIG):
    codes = typed_codes(config)
    if corner not in codes:
        raise CentringError(f"{config}: no centring code for corner '{corner}' (has {', '.join(codes)})")
    return codes[corner]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the centring code of a corner, as the rows of signoff/ppf.toml use it.")
    parser.add_argument("corner")
    parser.add_argument("--config", default=CONFIG)
    args = parser.parse_args(argv)
    try:
        print(typed_code(args.corner, args.config))
    except CentringError as error:
        print(f"centring.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
