import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "design" / "device_count.py"
CASES = Path(__file__).resolve().parent / "cases" / "device_count"


def count(*arguments):
    command = [sys.executable, str(SCRIPT)] + [str(argument) for argument in arguments]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_known_count():
    result = count(CASES / "known.spice", "--top", "top")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "mos_devices = 10\n"


def test_block_alone():
    result = count(CASES / "known.spice", "--top", "drawn")
    assert result.stdout == "mos_devices = 4\n"


def test_first_definition_wins():
    result = count(CASES / "first_wins.spice", "--top", "top")
    assert result.stdout == "mos_devices = 10\n"


@pytest.mark.parametrize("case, top, message", [
    ("unknown.spice", "top", "neither a kit device"),
    ("loop.spice", "top", "instantiates itself"),
    ("no_ends.spice", "top", "no .ends"),
    ("known.spice", "nokit_top", "no .subckt"),
    ("missing.spice", "top", "missing"),
])
def test_bad_netlist_fails(case, top, message):
    result = count(CASES / case, "--top", top)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""
