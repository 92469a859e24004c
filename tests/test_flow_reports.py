import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "measure" / "flow_reports.py"
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_reports", SCRIPT)
flow_reports = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_reports)

REPORTS = ("6_drc.lyrdb", "6_corner_slack.rpt")
LOGS = ("5_2_route.json", "6_report.json")


# HELPERS

def flow_folders(tmp_path, **swaps):
    """The flow's report and log folders from the cases, with some files swapped or left out."""
    reports, logs = tmp_path / "reports", tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    for folder, names in ((reports, REPORTS), (logs, LOGS)):
        for name in names:
            source = swaps.get(name, name)
            if source is not None:
                shutil.copy(CASES / source, folder / name)
    return reports, logs


def run(reports, logs):
    return subprocess.run([sys.executable, str(SCRIPT), str(reports), str(logs)],
                          capture_output=True, text=True)


def printed(output):
    found = {}
    for line in output.splitlines():
        if "=" in line:
            name, value = (part.strip() for part in line.split("="))
            found[name] = value
    return found


# KNOWN ANSWER

def test_known_answer(tmp_path):
    result = run(*flow_folders(tmp_path))
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout) == {
        "violations": "9",
        "slack_slow_ns": "0.2698",
        "slack_fast_ns": "0.0767",
    }


def test_density_rules_listed_not_counted():
    counted, waived = flow_reports.read_drc(CASES / "6_drc.lyrdb")
    assert counted == {"M1.b": 2}
    assert waived == {"M2.j/k": 1, "GFil.g": 1}


# WORST OF SETUP AND HOLD, BOTH ORDERS

def test_hold_worst():
    assert flow_reports.read_slack(CASES / "6_corner_slack.rpt") == {
        "slow": 0.2698, "fast": 0.0767}


def test_setup_worst_keeps_sign():
    assert flow_reports.read_slack(CASES / "slack_setup_worst.rpt") == {
        "slow": -0.3125, "fast": 0.0450}


def test_line_order():
    assert flow_reports.read_slack(CASES / "slack_fast_first.rpt") == {
        "slow": -0.3125, "fast": 0.0450}


# MISSING OR GARBLED INPUT

@pytest.mark.parametrize("swaps", [
    {"6_corner_slack.rpt": "slack_garbled.rpt"},
    {"6_corner_slack.rpt": "slack_missing_fast_min.rpt"},
    {"6_corner_slack.rpt": "slack_unconstrained.rpt"},
    {"6_corner_slack.rpt": "slack_not_a_number.rpt"},
    {"6_corner_slack.rpt": None},
    {"6_drc.lyrdb": "drc_truncated.lyrdb"},
    {"6_drc.lyrdb": None},
    {"5_2_route.json": "route_no_drc.json"},
    {"5_2_route.json": "route_text_count.json"},
    {"5_2_route.json": "6_drc.lyrdb"},
    {"6_report.json": "5_2_route.json"},
    {"6_report.json": None},
], ids=lambda swaps: "-".join(f"{name}:{source}" for name, source in swaps.items()))
def test_bad_input_fails(tmp_path, swaps):
    result = run(*flow_folders(tmp_path, **swaps))
    assert result.returncode != 0
    assert "=" not in result.stdout
