# ----------------------------------------------------------------------------
# test_flow.py -- figures read from the flow's tool reports
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

def test_setup_and_hold_slack_are_not_swapped():
    assert flow.read_slacks(case("flow_sta.txt")) == (2.5506, 0.647)


def test_negative_slack_keeps_its_sign():
    assert flow.read_slacks(case("flow_sta_negative.txt")) == (-0.0312, -1.2)


def test_missing_hold_slack_fails():
    with pytest.raises(flow.FlowError):
        flow.read_slacks(case("flow_sta_no_hold.txt"))


# A design with no timed path reports infinite slack, which is never a pass.
def test_unconstrained_design_fails():
    with pytest.raises(flow.FlowError):
        flow.read_slacks(case("flow_sta_unconstrained.txt"))


# ----------------------------------------------------------------------------
# Violations and cells
# ----------------------------------------------------------------------------

def test_last_route_iteration_counts():
    assert flow.read_figure(flow.ROUTE, case("flow_route.txt"), "route") == "3"


def test_antenna_pins_and_cells():
    text = case("flow_final.txt")
    assert flow.read_figure(flow.ANTENNA, text, "antenna") == "5"
    assert flow.read_figure(flow.CELLS, text, "cells") == ("2716", "21491.86")


def test_missing_antenna_report_fails():
    with pytest.raises(flow.FlowError):
        flow.read_figure(flow.ANTENNA, case("flow_route.txt"), "antenna")
