"""Tests for vigil.flow_reports."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from vigil.flow_reports import corner_slacks, finish_worst_slack, route_violations  # noqa: E402
from vigil.measure import MeasureError  # noqa: E402

CASES = Path(__file__).parent / "cases" / "flow"


def path(slack, status="MET"):
    return f"""Startpoint: a
Endpoint: b
-------------------------------------------------------------
             {slack}   slack ({status})

"""


def section(corner, check, *slacks):
    return f"==== corner {corner} {check}\n" + "".join(path(slack) for slack in slacks)


# known answers from a run of the flow

def test_corner_report_of_a_run():
    slacks = corner_slacks((CASES / "corners.rpt").read_text())
    assert slacks == {
        ("slow", "setup"): 0.4919, ("slow", "hold"): 0.3,
        ("fast", "setup"): 1.349, ("fast", "hold"): 0.1257}


def test_route_log_of_a_run():
    assert route_violations((CASES / "route.log").read_text()) == 0


def test_finish_report_of_a_run():
    assert finish_worst_slack((CASES / "finish.rpt").read_text()) == 0.49


# worst of several paths

@pytest.mark.parametrize("slacks", [("0.8000", "-0.1200"), ("-0.1200", "0.8000")])
def test_worst_path_is_least_slack(slacks):
    report = section("slow", "setup", *slacks) + section("fast", "hold", "0.2", "0.1")
    assert corner_slacks(report) == {("slow", "setup"): -0.12, ("fast", "hold"): 0.1}


def test_violated_path_is_read():
    report = "==== corner slow hold\n" + path("-0.0300", "VIOLATED")
    assert corner_slacks(report)[("slow", "hold")] == -0.03


def test_last_violation_count_before_the_end_wins():
    log = """[INFO DRT-0199]   Number of violations = 12.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0198] Complete detail routing.
"""
    assert route_violations(log) == 3


# missing or garbled input

@pytest.mark.parametrize("report", [
    "",
    "==== corner slow setup\nNo paths found.\n",
    "==== corner slow setup\n" + path("n/a"),
    "==== corner slow setup\n" + path("nan"),
    path("0.5"),
    "==== corner slow setup\n             0.5   slack (MET) extra\n",
    section("slow", "setup", "0.5") + section("slow", "setup", "0.4"),
])
def test_bad_corner_report_raises(report):
    with pytest.raises(MeasureError):
        corner_slacks(report)


@pytest.mark.parametrize("log", [
    "",
    "[INFO DRT-0199]   Number of violations = 0.\n",
    "[INFO DRT-0198] Complete detail routing.\n",
    "[INFO DRT-0199]   Number of violations = many.\n[INFO DRT-0198] Complete detail routing.\n",
])
def test_bad_route_log_raises(log):
    with pytest.raises(MeasureError):
        route_violations(log)


@pytest.mark.parametrize("report", ["", "worst slack max\n", "worst slack max 0.1\nworst slack max 0.2\n"])
def test_bad_finish_report_raises(report):
    with pytest.raises(MeasureError):
        finish_worst_slack(report)
