import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "trim_flow.py"
CASES = Path(__file__).resolve().parent / "cases" / "trim_flow"

spec = importlib.util.spec_from_file_location("trim_flow", SCRIPT)
trim_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_flow)


def flow_folder(work, drc="route_drc_clean.rpt", log="route_log_clean.txt",
                slack="corner_slack_known.rpt", electrical="electrical_clean.rpt",
                worst_slow="limits_worst_slow_met.rpt", worst_fast="limits_worst_fast_met.rpt"):
    # the case files placed as the flow writes them; None leaves one out
    reports = work / "reports" / trim_flow.RUN_PATH
    logs = work / "logs" / trim_flow.RUN_PATH
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for case, target in ((drc, reports / "5_route_drc.rpt"), (log, logs / "5_2_route.log"),
                         (slack, reports / "6_corner_slack.rpt"),
                         (electrical, reports / "6_electrical.rpt"),
                         (worst_slow, reports / "6_max_worst_slow.rpt"),
                         (worst_fast, reports / "6_max_worst_fast.rpt")):
        if case is not None:
            shutil.copy(CASES / case, target)
    return work


# KNOWN ANSWERS

def test_clean_flow(tmp_path):
    figures = trim_flow.read_reports(flow_folder(tmp_path))
    assert figures == {
        "route_violations": 0,
        "setup_slack_slow_ns": 19.112,
        "hold_slack_slow_ns": 0.3792,
        "setup_slack_fast_ns": 19.544,
        "hold_slack_fast_ns": 0.1262,
        "max_cap_violations_slow": 0,
        "max_slew_violations_slow": 0,
        "max_cap_violations_fast": 0,
        "max_slew_violations_fast": 0,
        "electrical_violations": 0,
    }


def test_two_violations(tmp_path):
    work = flow_folder(tmp_path, drc="route_drc_two.rpt", log="route_log_two.txt")
    assert trim_flow.read_reports(work)["route_violations"] == 2


def test_negative_slack_keeps_its_sign(tmp_path):
    figures = trim_flow.read_reports(flow_folder(tmp_path, slack="corner_slack_negative.rpt"))
    assert figures["setup_slack_slow_ns"] == -0.25
    assert figures["hold_slack_fast_ns"] == -0.031
    assert figures["hold_slack_slow_ns"] == 0.4
    assert figures["setup_slack_fast_ns"] == 2.5


def test_limit_violations_counted_by_corner(tmp_path):
    work = flow_folder(tmp_path, electrical="electrical_violated.rpt",
                       worst_slow="limits_worst_slow_violated.rpt",
                       worst_fast="limits_worst_fast_cap_violated.rpt")
    figures = trim_flow.read_reports(work)
    assert figures["max_cap_violations_slow"] == 1
    assert figures["max_slew_violations_slow"] == 1
    assert figures["max_cap_violations_fast"] == 1
    assert figures["max_slew_violations_fast"] == 0
    assert figures["electrical_violations"] == 3


# BAD REPORTS

@pytest.mark.parametrize("files", [
    {"drc": None},
    {"log": None},
    {"slack": None},
    {"drc": "route_drc_two.rpt"},
    {"log": "route_log_two.txt"},
    {"log": "route_log_no_count.txt"},
    {"slack": "corner_slack_garbled.rpt"},
    {"slack": "corner_slack_missing.rpt"},
    {"slack": "corner_slack_unparsed.rpt"},
    {"slack": "corner_slack_unconstrained.rpt"},
    {"slack": "corner_slack_twice.rpt"},
    {"electrical": None},
    {"worst_slow": None},
    {"worst_fast": None},
    {"electrical": "electrical_garbled.rpt"},
    {"electrical": "electrical_missing.rpt"},
    {"electrical": "electrical_negative.rpt"},
    {"worst_slow": "limits_worst_no_capacitance.rpt"},
    # a count of zero beside a violated worst pin, and a count beside a met one
    {"worst_slow": "limits_worst_slow_violated.rpt"},
    {"electrical": "electrical_violated.rpt"},
])
def test_bad_reports_fail(tmp_path, files):
    with pytest.raises(trim_flow.FlowError):
        trim_flow.read_reports(flow_folder(tmp_path, **files))


def test_script_prints_nothing_on_a_missing_report(tmp_path):
    work = flow_folder(tmp_path / "work", slack=None)
    result = subprocess.run([sys.executable, str(SCRIPT), "--read", str(work)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
