import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import noise_budget  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "noise_budget"


# The device shares are kept as text under another name, and laid out as a noise run here.
def run_folder(case, tmp_path):
    folder = tmp_path / case
    folder.mkdir()
    source = CASES / case
    if source.is_dir():
        for path in source.iterdir():
            name = noise_budget.DEVICES_FILE if path.name == "noise_devices.txt" else path.name
            (folder / name).write_bytes(path.read_bytes())
    else:
        folder.rmdir()
    return folder


# KNOWN ANSWER
# Three devices of 30, 120 and 40 uV at the input behind a gain of 2 over 8 MHz, and a silent one

def test_known_budget(tmp_path):
    by_stage, by_role, _ = noise_budget.budget(noise_budget.input_powers(run_folder("known", tmp_path)))
    uv = {stage: noise_budget.rms_uv(power) for stage, power in by_stage.items()}
    assert uv == pytest.approx({"s1": 30, "s2": 120, "s3": 40, "bias": 0}, abs=1e-6)
    assert noise_budget.rms_uv(by_role["degeneration"]) == pytest.approx(120)
    assert noise_budget.rms_uv(by_role["split copies"]) == pytest.approx(40)


def test_command_prints_both_totals(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "noise_budget.py"), str(run_folder("known", tmp_path))],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "shares added in power: 130.00 uV" in lines
    assert "noise bench figure (vin_rms_uv): 130.00 uV" in lines
    assert "rppd resistors: 1 of 1 contribute, 120.00 uV" in lines


@pytest.mark.parametrize("device, stage, role", [
    ("n.x1.xc.x1.x0.xi.xmip.nsg13_lv_nmos", "s1", "input pair"),
    ("n.x1.xc.x2.x0.xq.xmlp3.nsg13_lv_nmos", "s2", "split diodes"),
    ("n.x1.xc.x2.x0.xq.xmlpc.nsg13_lv_nmos", "s2", "cascodes"),
    ("n.x1.xc.x1.x0.xcm.xrz.nr1", "s1", "CMFB"),
    ("n.x1.xc.x3.xsdqn2.nsg13_lv_nmos", "s3", "split diodes"),
    ("n.x1.xc.x3.xsdcqn.nsg13_lv_nmos", "s3", "cascodes"),
    ("n.x1.xc.x3.xhnip4.nsg13_lv_nmos", "s3", "subtraction copies"),
    ("n.x1.xc.x3.xogqn.nsg13_lv_pmos", "s3", "output sources"),
    ("r.x1.xc.x3.xcsip1.r1", "s3", "split capacitors"),
    ("n.x1.xc.xb.xrt4a.nr1", "bias", "reference and bias"),
])
def test_roles_from_names(device, stage, role):
    assert noise_budget.stage_and_role(device) == (stage, role)


@pytest.mark.parametrize("case", [
    "garbled", "truncated", "complex", "unknown_device", "unknown_block", "no_devices", "shares_short",
    "no_gain", "no_such_run",
])
def test_bad_run_fails(case, tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "noise_budget.py"), str(run_folder(case, tmp_path))],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "error" in result.stderr
    assert "shares added" not in result.stdout
