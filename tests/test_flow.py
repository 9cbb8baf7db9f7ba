import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from kelf import flow
from kelf.flow import ReportError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def run(tmp_path):
    """A finished flow's reports and logs, as the cases give them."""
    reports, logs = tmp_path / "reports", tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    shutil.copy(CASES / "flow_route_drc_two.rpt", reports / "5_route_drc.rpt")
    (reports / "drt_antennas.log").write_text("Net: _041_\n  Pin: hold12/A\n")
    shutil.copy(CASES / "flow_route_metrics.json", logs / "5_2_route.json")
    shutil.copy(CASES / "flow_corner_slack.rpt", reports / "6_corner_slack.rpt")
    shutil.copy(CASES / "flow_report.json", logs / "6_report.json")
    return reports, logs


def corner_report(reports, lines):
    (reports / "6_corner_slack.rpt").write_text("\n".join(lines) + "\n")


def stock_report(logs, setup, hold):
    (logs / "6_report.json").write_text(json.dumps({"finish__timing__setup__ws": setup,
                                                    "finish__timing__hold__ws": hold}))


# routing violations
def test_drc_report_entries_are_counted():
    assert flow.route_drc(CASES / "flow_route_drc_two.rpt") == 2


def test_empty_drc_report_is_clean_and_a_missing_one_fails(tmp_path):
    (tmp_path / "empty.rpt").write_text("")
    assert flow.route_drc(tmp_path / "empty.rpt") == 0
    with pytest.raises(ReportError, match="missing"):
        flow.route_drc(tmp_path / "absent.rpt")


def test_garbled_drc_report_fails(tmp_path):
    text = (CASES / "flow_route_drc_two.rpt").read_text()
    (tmp_path / "garbled.rpt").write_text(text.replace("violation type", "violation kind"))
    with pytest.raises(ReportError, match="unparsed"):
        flow.route_drc(tmp_path / "garbled.rpt")
    (tmp_path / "orphan.rpt").write_text("    srcs: net:_041_\n")
    with pytest.raises(ReportError, match="unparsed"):
        flow.route_drc(tmp_path / "orphan.rpt")


def test_violations_add_drc_and_antenna_counts(run):
    assert flow.violations(*run) == 3


def test_violations_fail_when_the_reports_disagree(run):
    reports, logs = run
    metrics = json.loads((logs / "5_2_route.json").read_text())
    metrics["detailedroute__route__drc_errors"] = 1
    (logs / "5_2_route.json").write_text(json.dumps(metrics))
    with pytest.raises(ReportError, match="lists 2"):
        flow.violations(reports, logs)

    metrics["detailedroute__route__drc_errors"] = 2
    metrics["detailedroute__antenna__violating__nets"] = 0
    (logs / "5_2_route.json").write_text(json.dumps(metrics))
    with pytest.raises(ReportError, match="antenna"):
        flow.violations(reports, logs)


def test_route_metrics_missing_or_garbled_fail(run):
    reports, logs = run
    (logs / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": 0')
    with pytest.raises(ReportError, match="garbled"):
        flow.violations(reports, logs)
    (logs / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": 0}')
    with pytest.raises(ReportError, match="antenna__violating__nets"):
        flow.violations(reports, logs)
    (logs / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": "0", '
                                         '"detailedroute__antenna__violating__nets": 0}')
    with pytest.raises(ReportError, match="drc_errors"):
        flow.violations(reports, logs)
    (logs / "5_2_route.json").unlink()
    with pytest.raises(ReportError, match="missing"):
        flow.violations(reports, logs)


# slack
def test_slack_is_the_worst_of_each_corner(run):
    per_corner, setup, hold = flow.slacks(*run)
    assert per_corner["slow"] == {"max": 6.283, "min": 0.216}
    assert (setup, hold) == (6.283, 0.140)


def test_slack_picks_the_worst_in_either_order(run):
    reports, logs = run
    corner_report(reports, ["corner slow max 3.500", "corner slow min 0.300",
                            "corner fast max 4.250", "corner fast min 0.120"])
    stock_report(logs, 3.5, 0.12)
    assert flow.slacks(reports, logs)[1:] == (3.5, 0.12)

    corner_report(reports, ["corner fast max 3.500", "corner fast min 0.300",
                            "corner slow max 4.250", "corner slow min 0.120"])
    assert flow.slacks(reports, logs)[1:] == (3.5, 0.12)

    corner_report(reports, ["corner slow max 4.250", "corner slow min 0.120",
                            "corner fast max 3.500", "corner fast min 0.300"])
    assert flow.slacks(reports, logs)[1:] == (3.5, 0.12)


def test_negative_slack_keeps_its_sign(run):
    reports, logs = run
    corner_report(reports, ["corner slow max -0.250", "corner slow min 0.216",
                             "corner fast max 7.283", "corner fast min -0.031"])
    stock_report(logs, -0.2504, -0.0312)
    assert flow.slacks(reports, logs)[1:] == (-0.25, -0.031)


def test_slack_with_a_corner_missing_or_repeated_fails(run):
    reports, logs = run
    corner_report(reports, ["corner slow max 6.283", "corner slow min 0.216", "corner fast max 7.283"])
    with pytest.raises(ReportError, match="no min slack for the fast corner"):
        flow.slacks(reports, logs)
    corner_report(reports, ["corner slow max 6.283", "corner slow min 0.216", "corner slow min 0.216",
                            "corner fast max 7.283", "corner fast min 0.140"])
    with pytest.raises(ReportError, match="twice"):
        flow.slacks(reports, logs)
    (reports / "6_corner_slack.rpt").unlink()
    with pytest.raises(ReportError, match="missing"):
        flow.slacks(reports, logs)


def test_garbled_slack_report_fails(run):
    reports, logs = run
    corner_report(reports, ["corner slow max 6.283", "corner slow min inf",
                            "corner fast max 7.283", "corner fast min 0.140"])
    with pytest.raises(ReportError, match="unparsed"):
        flow.slacks(reports, logs)


def test_slack_at_odds_with_the_flows_own_worst_fails(run):
    reports, logs = run
    stock_report(logs, 6.28288, 0.216)
    with pytest.raises(ReportError, match="min slack"):
        flow.slacks(reports, logs)
    (logs / "6_report.json").write_text("{}")
    with pytest.raises(ReportError, match="setup__ws"):
        flow.slacks(reports, logs)


# the command
def test_command_fails_without_its_tools(tmp_path):
    done = subprocess.run([sys.executable, "-m", "kelf.flow"], cwd=ROOT, capture_output=True, text=True,
                          env={"PATH": "/nonexistent", "SIGNOFF_DIR": str(tmp_path)}, timeout=60)
    assert done.returncode != 0
    assert "is not installed" in done.stderr
    assert "slack_ns" not in done.stdout
