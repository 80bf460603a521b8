import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import logic_flow
from logic_flow import ReportError

CASES = Path(__file__).resolve().parent / "cases"


# routing metrics
def test_route_counts():
    figures = logic_flow.route_figures(CASES / "orfs_route_metrics.json")
    assert figures == {"drc_errors": 3, "antenna_violations": 2}


@pytest.mark.parametrize("name", ["orfs_route_metrics_no_antenna.json", "orfs_route_metrics_cut.json",
                                  "orfs_route_metrics_text_count.json", "missing.json"])
def test_route_metrics_that_fail(name):
    with pytest.raises(ReportError):
        logic_flow.route_figures(CASES / name)


# slack
@pytest.mark.parametrize("name", ["opensta_setup_worst_first.rpt", "opensta_setup_worst_last.rpt"])
def test_worst_setup_in_either_order(name):
    assert logic_flow.worst_slack(CASES / name, "slow", "setup") == pytest.approx(38.875, abs=1e-9)


def test_violated_hold_keeps_its_sign():
    assert logic_flow.worst_slack(CASES / "opensta_hold_violated.rpt", "fast", "hold") == pytest.approx(-0.044, abs=1e-9)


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
        logic_flow.worst_slack(CASES / name, corner, check)


# units
def test_time_units():
    assert logic_flow.time_unit_ns(CASES / "opensta_units.rpt") == 1.0
    assert logic_flow.time_unit_ns(CASES / "opensta_units_ps.rpt") == pytest.approx(1e-3)


@pytest.mark.parametrize("name", ["opensta_units_fs.rpt", "opensta_no_paths.rpt", "missing.rpt"])
def test_time_units_that_fail(name):
    with pytest.raises(ReportError):
        logic_flow.time_unit_ns(CASES / name)


# design of a configuration
@pytest.mark.parametrize("block, design", [("seq", "sequencer"), ("counter", "counter")])
def test_design_of_each_block(block, design):
    assert logic_flow.design_name(ROOT / "flow" / f"{block}_config.mk") == design


def test_design_beside_comments():
    assert logic_flow.design_name(CASES / "orfs_config_design.mk") == "ring_counter"


@pytest.mark.parametrize("name", ["orfs_config_two_designs.mk", "orfs_config_no_design.mk",
                                  "orfs_config_variable_design.mk", "missing.mk"])
def test_configs_that_fail(name):
    with pytest.raises(ReportError):
        logic_flow.design_name(CASES / name)


# arguments and environment
@pytest.mark.parametrize("arguments", [[], ["seq", "counter"], ["noblock"], ["../seq"]])
def test_flow_needs_one_known_block(arguments):
    with pytest.raises(SystemExit):
        logic_flow.main(arguments)


@pytest.mark.parametrize("block", ["seq", "counter"])
def test_flow_needs_its_home(monkeypatch, block):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(SystemExit, match="FLOW_HOME"):
        logic_flow.main([block])
