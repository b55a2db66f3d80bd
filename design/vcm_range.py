#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from centring import RESET_CODE, CentringError, typed_code  # noqa: E402

CONFIG = "signoff/ppf.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
BENCHES = ("ac", "tran", "im3", "cmloop", "power")
# binding rows of those benches; the specification bounds power at tt only
ROWS = {"irr_band": "ac", "gain_band": "ac", "im3": "im3", "function": "tran",
        "cm_phase_margin": "cmloop", "power": "power"}
TT_ONLY = ("power",)

ROW_LINE = re.compile(r"^row (\w+), (\w+)\b[^:]*: (\S+) ?([^(]*?) \(([^)]*)\)")


class RangeError(Exception):
    pass


def read_rows(text, wanted):
    # signoff's own verdict for each row, as 'signoff sim' prints it
    rows = {}
    for line in text.splitlines():
        match = ROW_LINE.match(line)
        if not match or match.group(1) not in wanted:
            continue
        name, verdict, value, unit, limit = match.groups()
        if name in rows:
            raise RangeError(f"row {name} printed twice")
        if verdict not in ("met", "missed"):
            raise RangeError(f"row {name}: no verdict ('{verdict}')")
        rows[name] = (verdict, value, unit.strip(), limit)
    missing = [name for name in wanted if name not in rows]
    if missing:
        raise RangeError(f"no row line for {', '.join(missing)}")
    return rows


def rows_for(corner, benches):
    return [name for name, bench in ROWS.items()
            if bench in benches and (corner == "tt" or name not in TT_ONLY)]


def combinations(corners, vcms):
    for corner in corners:
        codes = sorted({RESET_CODE, typed_code(corner)})
        for code in codes:
            for vcm in vcms:
                yield corner, code, vcm


def run(corner, code, vcm, benches, out, cores):
    folder = Path(out) / f"{corner}_code{code}_vcm{vcm}"
    command = ["signoff", "sim", CONFIG, *benches, "--corner", corner, "--at", f"code={code}",
               "--at", f"vcm={vcm}", "--samples", "0", "-j", str(cores), "--out", str(folder)]
    result = subprocess.run(command, capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sim.txt").write_text(result.stdout + result.stderr)
    return result.stdout + result.stderr


def main(argv=None):
    parser = argparse.ArgumentParser(description="The filter's rows at other input common modes, "
                                                 "at the reset and centring codes of each corner.")
    parser.add_argument("--vcm", default="0.55,0.65")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("--out", default="build/vcm")
    parser.add_argument("-j", type=int, default=2)
    args = parser.parse_args(argv)

    benches = args.benches.split(",")
    unknown = [bench for bench in benches if bench not in BENCHES]
    if unknown:
        print(f"vcm_range.py: error: no row of {', '.join(unknown)} here", file=sys.stderr)
        return 1

    failed = 0
    print(f"{'corner':8} {'code':>4} {'vcm':>5}  {'row':16} {'verdict':7} value (limit)")
    try:
        for corner, code, vcm in combinations(args.corners.split(","), args.vcm.split(",")):
            text = run(corner, code, vcm, benches, args.out, args.j)
            try:
                rows = read_rows(text, rows_for(corner, benches))
            except RangeError as error:
                failed += 1
                print(f"{corner:8} {code:4d} {vcm:>5}  no verdict: {error}")
                continue
            for name, (verdict, value, unit, limit) in rows.items():
                print(f"{corner:8} {code:4d} {vcm:>5}  {name:16} {verdict:7} {value} {unit} ({limit})")
    except CentringError as error:
        print(f"vcm_range.py: error: {error}", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
