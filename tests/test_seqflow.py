"""Tests of the sequencer flow's figures."""

from pathlib import Path

import pytest

from hopbridge import seqflow
from hopbridge.seqflow import FlowError

CASES = Path(__file__).parent / "cases" / "seqflow"


def case(name):
    return (CASES / name).read_text()


def test_slacks_of_a_clean_corner():
    print("setup and hold from a timing log")
    setup, hold = seqflow.corner_slacks(case("timing_clean.log"))
    assert setup == pytest.approx(29.5112)
    assert hold == pytest.approx(0.3884)


def test_setup_and_hold_are_not_swapped():
    text = "worst slack min -0.25\nworst slack max 3.5\n"
    assert seqflow.worst_slack(text, "max") == pytest.approx(3.5)
    assert seqflow.worst_slack(text, "min") == pytest.approx(-0.25)


def test_negative_slack_keeps_its_sign():
    assert seqflow.worst_slack("worst slack max -1.2000\n", "max") == pytest.approx(-1.2)


def test_worst_over_corners_in_both_orders():
    print("the worst corner wins whichever comes first")
    slow_then_fast = {"slow": (2.0, 0.40), "fast": (5.0, 0.10)}
    fast_then_slow = {"fast": (5.0, 0.10), "slow": (2.0, 0.40)}
    assert seqflow.worst_over_corners(slow_then_fast) == (2.0, 0.10)
    assert seqflow.worst_over_corners(fast_then_slow) == (2.0, 0.10)
    assert seqflow.worst_over_corners({"slow": (-1.0, 0.5), "fast": (1.0, -0.2)}) == (-1.0, -0.2)


def test_check_setup_warning_fails():
    with pytest.raises(FlowError, match="missing set_input_delay"):
        seqflow.corner_slacks(case("timing_unclocked.log"))


def test_untimed_block_fails():
    with pytest.raises(FlowError, match="no path"):
        seqflow.corner_slacks(case("timing_no_paths.log"))


@pytest.mark.parametrize("text", [
    "",
    "worst slack max 1.0\n",
    "worst slack max 1.0\nworst slack max 2.0\nworst slack min 0.1\n",
    "worst slack max 1.O\nworst slack min 0.1\n",
])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(FlowError):
        seqflow.corner_slacks(text)


def test_no_corner_fails():
    with pytest.raises(FlowError):
        seqflow.worst_over_corners({})


def test_drc_markers_counted():
    print("markers of a router DRC report")
    assert seqflow.drc_markers(case("drc_two_markers.rpt")) == 2
    assert seqflow.drc_markers("") == 0


def test_garbled_drc_report_fails():
    with pytest.raises(FlowError):
        seqflow.drc_markers("this is not a DRC report\n")
    with pytest.raises(FlowError):
        seqflow.drc_markers("violation type: Short\n\tsrcs: net:a net:b\n")


def test_route_violations_add_antenna_nets():
    metrics = {"detailedroute__route__drc_errors": 2}
    assert seqflow.route_violations(case("drc_two_markers.rpt"), case("layout_check.log"), metrics) == 5


def test_router_count_is_not_hidden_by_a_clean_final_check():
    metrics = {"detailedroute__route__drc_errors": 4}
    assert seqflow.route_violations("", "[INFO ANT-0002] Found 0 net violations.\n", metrics) == 4


def test_missing_router_count_or_antenna_line_fails():
    with pytest.raises(FlowError):
        seqflow.route_violations("", "[INFO ANT-0002] Found 0 net violations.\n", {})
    with pytest.raises(FlowError):
        seqflow.route_violations("", "", {"detailedroute__route__drc_errors": 0})
