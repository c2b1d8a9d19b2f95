"""Tests of the flow figures."""

import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "flow" / "flow_figures.py"
sys.path.insert(0, str(SCRIPT.parent))
import flow_figures  # noqa: E402

CORNERS = ["slow", "fast"]


def flow_folders(tmp_path, slack=None, drc="", drc_metric=0, setup_ws=3.94337, hold_ws=0.213543):
    # Lay out the reports and logs as the flow leaves them
    reports = tmp_path / "reports"
    logs = tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    if slack is None:
        shutil.copy(CASES / "flow_corner_slack.rpt", reports / "6_corner_slack.rpt")
    else:
        (reports / "6_corner_slack.rpt").write_text(slack)
    (reports / "5_route_drc.rpt").write_text(drc)
    route = json.loads((CASES / "flow_route.json").read_text())
    route["detailedroute__route__drc_errors"] = drc_metric
    (logs / "5_2_route.json").write_text(json.dumps(route))
    final = json.loads((CASES / "flow_report.json").read_text())
    final["finish__timing__setup__ws"] = setup_ws
    final["finish__timing__hold__ws"] = hold_ws
    (logs / "6_report.json").write_text(json.dumps(final))
    return reports, logs


def run_script(reports, logs, corners="slow fast"):
    return subprocess.run([sys.executable, str(SCRIPT), "--reports", str(reports),
                           "--logs", str(logs), "--corners", corners],
                          capture_output=True, text=True)


def test_known_answer(tmp_path):
    result = run_script(*flow_folders(tmp_path))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "setup_slack_ns = 3.9434",
        "hold_slack_ns = 0.2135",
        "drc_violations = 0",
    ]


@pytest.mark.parametrize("slack, setup, hold", [
    ("slow setup 1.5000 hold 0.8000\nfast setup 4.0000 hold 0.3000\n", 1.5, 0.3),
    ("fast setup 1.5000 hold 0.8000\nslow setup 4.0000 hold 0.3000\n", 1.5, 0.3),
    ("slow setup 4.0000 hold 0.3000\nfast setup 1.5000 hold 0.8000\n", 1.5, 0.3),
    ("slow setup -0.2500 hold 0.8000\nfast setup 4.0000 hold -0.0500\n", -0.25, -0.05),
], ids=["slow setup, fast hold", "fast setup, slow hold, fast first", "fast setup, slow hold",
        "negative slacks"])
def test_worst_corner_is_taken(tmp_path, slack, setup, hold):
    reports, logs = flow_folders(tmp_path, slack=slack, setup_ws=setup, hold_ws=hold)
    assert flow_figures.figures(str(reports), str(logs), CORNERS) == (setup, hold, 0)


def test_violations_are_counted(tmp_path):
    drc = (CASES / "flow_route_drc.rpt").read_text()
    reports, logs = flow_folders(tmp_path, drc=drc, drc_metric=3)
    assert flow_figures.figures(str(reports), str(logs), CORNERS)[2] == 3


@pytest.mark.parametrize("change", [
    {"slack": "slow setup 3.9434 hold 0.9028\n"},
    {"slack": "slow setup 3.9434 hold 0.9028\nfast setup 5.6055 hold 0.2135\nfast setup 1 hold 1\n"},
    {"slack": "slow setup 3.9434 hold 0.9028\nfast setup 5.6x hold 0.2135\n"},
    {"slack": "slow setup 3.9434 hold 0.9028\nfast setup 5.6055 hold 1e+30\n"},
    {"slack": "slow setup 3.9434 hold 0.9028\nfast setup nan hold 0.2135\n"},
    {"slack": ""},
    {"setup_ws": 2.0},
    {"drc": "violation type: Short\n"},
    {"drc": "Short at (30.06, 30.70) on met1\n"},
    {"drc_metric": 3},
], ids=["missing corner", "corner twice", "garbled slack", "no path", "nan slack", "empty report",
        "metric disagrees", "drc disagrees", "garbled drc", "metric without report"])
def test_bad_input_fails(tmp_path, change):
    result = run_script(*flow_folders(tmp_path, **change))
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("name", ["reports/6_corner_slack.rpt", "reports/5_route_drc.rpt",
                                  "logs/5_2_route.json", "logs/6_report.json"])
def test_missing_report_fails(tmp_path, name):
    reports, logs = flow_folders(tmp_path)
    (tmp_path / name).unlink()
    result = run_script(reports, logs)
    assert result.returncode != 0
    assert result.stdout == ""


def test_garbled_metrics_fail(tmp_path):
    reports, logs = flow_folders(tmp_path)
    (logs / "6_report.json").write_text("{\"finish__timing__setup__ws\": 3.9")
    result = run_script(reports, logs)
    assert result.returncode != 0
    assert result.stdout == ""


def test_no_corners_fails(tmp_path):
    result = run_script(*flow_folders(tmp_path), corners="")
    assert result.returncode != 0
    assert result.stdout == ""
