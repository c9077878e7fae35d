"""Tests of the flow script's report parsing (flow/run.py)."""

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

_spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(flow_run)
ReportError = flow_run.ReportError


def read_case(name):
    return flow_run.read_report(CASES / name)


# ---- worst slack ------------------------------------------------------------------------

def test_slack_hold_worse():
    assert flow_run.worst_slack(read_case("flow_sta_hold_worse.log")) == pytest.approx(1.0574)


def test_slack_setup_worse():
    assert flow_run.worst_slack(read_case("flow_sta_setup_worse.log")) == pytest.approx(0.21)


def test_slack_negative_kept():
    assert flow_run.worst_slack(read_case("flow_sta_negative.log")) == pytest.approx(-0.042)


@pytest.mark.parametrize("name", ["flow_sta_garbled.log", "flow_sta_cut.log",
                                  "flow_sta_unconstrained.log"])
def test_slack_bad_report_fails(name):
    with pytest.raises(ReportError):
        flow_run.worst_slack(read_case(name))


def test_slack_empty_fails():
    with pytest.raises(ReportError):
        flow_run.worst_slack("")


# ---- routing DRC ------------------------------------------------------------------------

def test_drc_known_count():
    assert flow_run.drc_count(read_case("flow_drc_three.rpt")) == 3


def test_drc_clean_report():
    assert flow_run.drc_count(read_case("flow_drc_clean.rpt")) == 0


def test_drc_garbled_fails():
    with pytest.raises(ReportError):
        flow_run.drc_count(read_case("flow_drc_garbled.rpt"))


# ---- antennas ---------------------------------------------------------------------------

def test_antenna_counts_nets():
    assert flow_run.antenna_count(read_case("flow_antenna_three.log")) == 3


def test_antenna_cut_fails():
    with pytest.raises(ReportError):
        flow_run.antenna_count(read_case("flow_antenna_cut.log"))


# ---- missing report ---------------------------------------------------------------------

def test_missing_report_fails():
    with pytest.raises(ReportError):
        flow_run.read_report(CASES / "flow_no_such_report.rpt")
