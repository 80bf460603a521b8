import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import seq_flow
from seq_flow import ReportError

CASES = Path(__file__).resolve().parent / "cases"


# routing metrics
def test_route_counts():
    figures = seq_flow.route_figures(CASES / "orfs_route_metrics.json")
    assert figures == {"drc_errors": 3, "antenna_violations": 2}


@pytest.mark.parametrize("name", ["orfs_route_metrics_no_antenna.json", "orfs_route_metrics_cut.json",
                                  "orfs_route_metrics_text_count.json", "missing.json"])
def test_route_metrics_that_fail(name):
    with pytest.raises(ReportError):
        seq_flow.route_figures(CASES / name)


# slack
@pytest.mark.parametrize("name", ["opensta_setup_worst_first.rpt", "opensta_setup_worst_last.rpt"])
def test_worst_setup_in_either_order(name):
    assert seq_flow.worst_slack(CASES / name, "slow", "setup") == pytest.approx(38.875, abs=1e-9)


def test_violated_hold_keeps_its_sign():
    assert seq_flow.worst_slack(CASES / "opensta_hold_violated.rpt", "fast", "hold") == pytest.approx(-0.044, abs=1e-9)


@pytest.mark.parametrize("name, corner, check", [
    ("opensta_setup_garbled_slack.rpt", "slow", "setup"),
    ("opensta_setup_sign_mismatch.rpt", "slow", "setup"),
    ("opensta_setup_truncated.rpt", "slow", "setup"),
    ("opensta_setup_fast_corner.rpt", "slow", "setup"),
    ("opensta_setup_min_paths.rpt", "slow", "setup"),
    ("opensta_setup_worst_last.rpt", "slow", "hold"),
    ("opensta_hold_violated.rpt", "slow", "hold"),
    ("opensta_no_paths.rpt", "slow", "setup"),
    ("missing.rpt", "slow", "setup"),
])
def test_slack_reports_that_fail(name, corner, check):
    with pytest.raises(ReportError):
        seq_flow.worst_slack(CASES / name, corner, check)


# units
def test_time_units():
    assert seq_flow.time_unit_ns(CASES / "opensta_units.rpt") == 1.0
    assert seq_flow.time_unit_ns(CASES / "opensta_units_ps.rpt") == pytest.approx(1e-3)


@pytest.mark.parametrize("name", ["opensta_units_fs.rpt", "opensta_no_paths.rpt", "missing.rpt"])
def test_time_units_that_fail(name):
    with pytest.raises(ReportError):
        seq_flow.time_unit_ns(CASES / name)


def test_flow_needs_its_home(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(SystemExit):
        seq_flow.main()
