import os

import pytest

from measure.flow_report import (antenna_violations, layout_violations, read_text, route_violations,
                                 slacks, worst_slack)
from measure.waves import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return read_text(os.path.join(CASES, name))


def paths(text):
    """Split a report_checks output into its paths."""
    return ["Startpoint:" + block for block in text.split("Startpoint:")[1:]]


def test_setup_and_hold_of_the_fast_report():
    setup, hold = slacks(case("flow_sta_fast.txt"))
    assert setup == pytest.approx(79.2058)
    assert hold == pytest.approx(0.1293)
    assert worst_slack(case("flow_sta_fast.txt")) == pytest.approx(0.1293)


def test_worst_path_in_either_order():
    blocks = paths(case("flow_sta_fast.txt"))
    assert slacks("".join(reversed(blocks))) == pytest.approx((79.2058, 0.1293))


def test_setup_worse_than_hold():
    text = case("flow_sta_fast.txt").replace("79.2058   slack (MET)", "-0.0420   slack (VIOLATED)")
    assert slacks(text) == pytest.approx((-0.042, 0.1293))
    assert worst_slack(text) == pytest.approx(-0.042)


def test_hold_miss_keeps_its_sign():
    text = case("flow_sta_fast.txt").replace("0.1293   slack (MET)", "-0.1293   slack (VIOLATED)")
    assert worst_slack(text) == pytest.approx(-0.1293)


def test_miss_below_the_last_digit_is_negative():
    text = case("flow_sta_fast.txt").replace("0.1293   slack (MET)", "-0.0000   slack (VIOLATED)")
    assert worst_slack(text) < 0


def test_sign_against_its_mark_fails():
    text = case("flow_sta_fast.txt").replace("0.1293   slack (MET)", "-0.1293   slack (MET)")
    with pytest.raises(MeasureError):
        slacks(text)


def test_missing_hold_paths_fail():
    blocks = [block for block in paths(case("flow_sta_fast.txt")) if "Path Type: min" not in block]
    with pytest.raises(MeasureError):
        slacks("".join(blocks))


def test_empty_timing_report_fails():
    with pytest.raises(MeasureError):
        slacks("")


@pytest.mark.parametrize("line", [
    "No paths found.",
    "Warning: There are 2 unconstrained endpoints.",
    "Error: sta.tcl, 6 cannot open 'missing.spef'.",
])
def test_timing_report_with_a_complaint_fails(line):
    with pytest.raises(MeasureError):
        slacks(line + "\n" + case("flow_sta_fast.txt"))


def test_garbled_slack_fails():
    text = case("flow_sta_fast.txt").replace("0.1293   slack", "0.12.93   slack")
    with pytest.raises(MeasureError):
        slacks(text)


def test_routing_violations_counted():
    assert route_violations(case("flow_route_drc.rpt")) == 3


def test_clean_routing_report_is_empty():
    assert route_violations("") == 0


def test_truncated_routing_report_fails():
    text = case("flow_route_drc.rpt").rsplit("\n\tbbox", 1)[0]
    with pytest.raises(MeasureError):
        route_violations(text)


def test_unknown_routing_line_fails():
    with pytest.raises(MeasureError):
        route_violations(case("flow_route_drc.rpt") + "congestion: 12\n")


def test_last_antenna_check_counts():
    assert antenna_violations(case("flow_route.log")) == 1
    lines = case("flow_route.log").splitlines()
    assert antenna_violations("\n".join(lines[3:] + lines[:3])) == 2


def test_log_without_antenna_check_fails():
    with pytest.raises(MeasureError):
        antenna_violations("[INFO DRT-0199]   Number of violations = 0.\n")


def test_layout_items_counted():
    assert layout_violations(case("flow_drc.lyrdb")) == 2


def test_clean_layout_has_no_items():
    text = case("flow_drc.lyrdb")
    clean = text[:text.index("<items>")] + "<items>\n </items>\n</report-database>\n"
    assert layout_violations(clean) == 0


@pytest.mark.parametrize("cut", [400, -30])
def test_cut_layout_report_fails(cut):
    with pytest.raises(MeasureError):
        layout_violations(case("flow_drc.lyrdb")[:cut])


def test_layout_report_without_items_fails():
    with pytest.raises(MeasureError):
        layout_violations("<report-database><categories/></report-database>")


def test_missing_report_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_text(str(tmp_path / "5_route_drc.rpt"))
