# Stock flow figure tests

import shutil
from pathlib import Path

import pytest

from measure_runner import MeasureRunner, figures

CASES = Path(__file__).resolve().parent / "cases"
RUN = Path("ihp-sg13g2") / "kc_sequencer" / "base"

RUNNER = MeasureRunner("flow")
assert_fails = RUNNER.assert_fails


def run_case(folder, route="three", drc="three", slow="slow", fast="fast"):
    """Lay out the ORFS folders with the named cases, None leaving a file out, and measure them."""
    logs = folder / "logs" / RUN
    reports = folder / "reports" / RUN
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    placed = [
        (route, "flow_route_{}.log", logs / "5_2_route.log"),
        (drc, "flow_drc_{}.rpt", reports / "5_route_drc.rpt"),
        (slow, "flow_timing_{}.rpt", reports / "timing_slow.rpt"),
        (fast, "flow_timing_{}.rpt", reports / "timing_fast.rpt"),
    ]
    for name, pattern, target in placed:
        if name is not None:
            shutil.copy(CASES / pattern.format(name), target)
    return RUNNER.run(folder)


# Known answers

def test_known_answer(tmp_path):
    result = run_case(tmp_path)
    values = figures(result)
    assert values == pytest.approx({
        "route_violations": 3,
        "setup_slack_slow_ns": -0.4321,
        "hold_slack_slow_ns": 0.2468,
        "setup_slack_fast_ns": 12.5,
        "hold_slack_fast_ns": -0.0135,
    }, abs=1e-9)
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["route_violations", "setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns"]


def test_clean_route(tmp_path):
    assert figures(run_case(tmp_path, route="clean", drc="clean"))["route_violations"] == 0


def test_last_routing_run_counts(tmp_path):
    # The second run ends above the first one's zero
    assert figures(run_case(tmp_path, route="rerouted", drc="two"))["route_violations"] == 2


# Bad input

def test_swapped_corners(tmp_path):
    assert_fails(run_case(tmp_path, slow="fast", fast="slow"), "timed with sg13g2_stdcell_fast_1p32V_m40C.lib, not the slow corner")


def test_missing_timing_report(tmp_path):
    assert_fails(run_case(tmp_path, fast=None), "timing_fast.rpt: cannot read")


def test_missing_route_log(tmp_path):
    assert_fails(run_case(tmp_path, route=None), "5_2_route.log: cannot read")


def test_missing_drc_report(tmp_path):
    assert_fails(run_case(tmp_path, drc=None), "5_route_drc.rpt: cannot read")


def test_report_disagrees_with_log(tmp_path):
    assert_fails(run_case(tmp_path, drc="two"), "2 violations listed, the log counts 3")


def test_unfinished_route(tmp_path):
    assert_fails(run_case(tmp_path, route="unfinished"), "the detailed router never completed")


def test_garbled_count(tmp_path):
    assert_fails(run_case(tmp_path, route="garbled"), "line 3 has no whole number of violations")


def test_router_error(tmp_path):
    assert_fails(run_case(tmp_path, route="error"), "line 5 is an error")


def test_garbled_slack(tmp_path):
    assert_fails(run_case(tmp_path, slow="garbled"), "worst slack max is not a number (line 2)")


def test_missing_hold(tmp_path):
    assert_fails(run_case(tmp_path, slow="no_hold"), "no worst slack min")


def test_repeated_slack(tmp_path):
    assert_fails(run_case(tmp_path, slow="twice"), "worst slack max appears twice (line 4)")


def test_unconstrained(tmp_path):
    assert_fails(run_case(tmp_path, slow="unclocked"), "the constraints leave 3 input ports missing set_input_delay")


def test_no_constrained_path(tmp_path):
    assert_fails(run_case(tmp_path, slow="unbounded"), "worst slack max is INF, so no path is constrained")
