"""Tests of the figures that benches/flow_run.py reads from the flow's timing logs and route reports."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "benches"))

# The worst slack that timing_slow.log and timing_fast.log end with (ns)
SLOW_SETUP, SLOW_HOLD = 6.6738, 0.5971
FAST_SETUP, FAST_HOLD = 8.7141, 0.1469

from flow_reports import ReportError, read_slack, route_violations, worst_slack  # noqa: E402


def text(name):
    return (CASES / name).read_text()


def test_timing_logs_have_known_slack():
    assert read_slack(text("timing_slow.log")) == {"max": pytest.approx(SLOW_SETUP), "min": pytest.approx(SLOW_HOLD)}
    assert read_slack(text("timing_fast.log")) == {"max": pytest.approx(FAST_SETUP), "min": pytest.approx(FAST_HOLD)}


def test_worst_of_the_routed_corners():
    setup, hold, _ = worst_slack({"slow": text("timing_slow.log"), "fast": text("timing_fast.log")})
    assert setup == pytest.approx(min(SLOW_SETUP, FAST_SETUP))
    assert hold == pytest.approx(min(SLOW_HOLD, FAST_HOLD))


@pytest.mark.parametrize("first, second", [("slow", "fast"), ("fast", "slow")])
def test_worst_is_picked_whichever_corner_holds_it_and_in_either_order(first, second):
    # slack_a: setup worst at slow and hold worst at fast; slack_b: the other way round
    for case, setup_corner, hold_corner in [("a", "slow", "fast"), ("b", "fast", "slow")]:
        logs = {corner: text(f"slack_{case}_{corner}.log") for corner in (first, second)}
        setup, hold, slacks = worst_slack(logs)
        assert setup == pytest.approx(41.2)
        assert hold == pytest.approx(0.12)
        assert slacks[setup_corner]["max"] == setup
        assert slacks[hold_corner]["min"] == hold


def test_negative_slack_is_the_worst():
    setup, hold, _ = worst_slack({"slow": text("slack_negative_slow.log"), "fast": text("slack_a_fast.log")})
    assert setup == pytest.approx(-0.35)
    assert hold == pytest.approx(-0.02)


@pytest.mark.parametrize("name", ["timing_no_hold.log", "timing_garbled.log", "timing_twice.log",
                                  "timing_unconstrained.log", "empty.log"])
def test_bad_timing_log_fails(name):
    with pytest.raises(ReportError):
        read_slack(text(name))


def test_no_corner_fails():
    with pytest.raises(ReportError):
        worst_slack({})


def test_clean_route_has_no_violation():
    assert route_violations(text("drc_clean.rpt"), text("route_clean.log")) == 0


def test_route_violations_are_counted():
    assert route_violations(text("drc_two.rpt"), text("route_two.log")) == 2


@pytest.mark.parametrize("report, log", [
    ("drc_two.rpt", "route_three.log"),          # the report and the router's last count differ
    ("drc_clean.rpt", "route_two.log"),          # an empty report after a run that ended with violations
    ("drc_cut.rpt", "route_two.log"),            # a report cut short
    ("drc_unknown_line.rpt", "route_two.log"),   # a line that no violation entry has
    ("drc_two.rpt", "route_garbled_count.log"),  # an unreadable count
    ("drc_clean.rpt", "route_no_count.log"),     # a log that ends before the first count
    ("drc_clean.rpt", "empty.log"),
])
def test_bad_route_reports_fail(report, log):
    with pytest.raises(ReportError):
        route_violations(text(report), text(log))
