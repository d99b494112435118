from pathlib import Path

import pytest

from flow.reports import (ReportError, antenna_violations, finish_violations, flow_violations,
                          read_report, route_violations, standard_cells, worst_slacks)

CASE = Path(__file__).resolve().parents[2] / "tests/cases/flow_made_up"


def case(name):
    return read_report(CASE / name)


def route_log(counts, antenna_nets=(0,)):
    lines = [f"[INFO DRT-0199]   Number of violations = {count}." for count in counts]
    lines.append("[INFO DRT-0198] Complete detail routing.")
    lines += [f"[INFO ANT-0002] Found {nets} net violations." for nets in antenna_nets]
    return "\n".join(lines) + "\n"


def drc_report(count):
    return "violation type: Short\n\tbbox = (1, 1) - (2, 2) on Layer Metal2\n" * count


# detailed routing

def test_route_violations_known():
    assert route_violations(case("5_2_route.log"), case("5_route_drc.rpt")) == 2


@pytest.mark.parametrize("counts, final", [((7, 2), 2), ((2, 7), 7)])
def test_route_violations_take_the_last_pass_in_either_order(counts, final):
    assert route_violations(route_log(counts), drc_report(final)) == final


def test_route_violations_must_agree_with_the_drc_report():
    with pytest.raises(ReportError, match="lists 1"):
        route_violations(route_log((7, 2)), drc_report(1))


def test_route_violations_without_a_count_fail():
    with pytest.raises(ReportError, match="no count"):
        route_violations("[INFO DRT-0198] Complete detail routing.\n", "")


def test_route_violations_of_an_unfinished_route_fail():
    log = case("5_2_route.log").replace("[INFO DRT-0198] Complete detail routing.", "")
    with pytest.raises(ReportError, match="does not reach"):
        route_violations(log, case("5_route_drc.rpt"))


def test_route_violations_garbled_fail():
    log = case("5_2_route.log").replace("Number of violations = 2.", "Number of violations = two.")
    with pytest.raises(ReportError, match="unread line"):
        route_violations(log, case("5_route_drc.rpt"))


# antenna

def test_antenna_violations_known():
    assert antenna_violations(case("5_2_route.log")) == 1


@pytest.mark.parametrize("nets, final", [((3, 1), 1), ((1, 3), 3)])
def test_antenna_violations_take_the_last_check_in_either_order(nets, final):
    assert antenna_violations(route_log((0,), nets)) == final


def test_antenna_violations_missing_or_garbled_fail():
    with pytest.raises(ReportError, match="no antenna check"):
        antenna_violations(route_log((0,), ()))
    with pytest.raises(ReportError, match="unread line"):
        antenna_violations("[INFO ANT-0002] Found some net violations.\n")


# final report

def test_finish_violations_known():
    assert finish_violations(case("6_finish.rpt")) == {
        "max slew": 3, "max fanout": 0, "max cap": 1, "setup": 0, "hold": 2}


def test_finish_violations_missing_count_fails():
    report = case("6_finish.rpt").replace("max cap violation count 1\n", "")
    with pytest.raises(ReportError, match="gives 0 lines 'max cap violation count'"):
        finish_violations(report)


def test_finish_violations_garbled_or_repeated_fail():
    report = case("6_finish.rpt")
    with pytest.raises(ReportError, match="unread line"):
        finish_violations(report.replace("hold violation count 2", "hold violation count -"))
    with pytest.raises(ReportError, match="gives 2 lines"):
        finish_violations(report + "setup violation count 4\n")


def test_flow_violations_add_every_kind():
    total, parts = flow_violations(case("5_2_route.log"), case("5_route_drc.rpt"), case("6_finish.rpt"))
    assert parts["routing DRC"] == 2 and parts["antenna"] == 1
    assert total == 2 + 1 + 3 + 1 + 2


# one corner's timing

def test_worst_slacks_known_with_sign():
    setup, hold = worst_slacks(case("timing_slow.log"))
    assert setup == pytest.approx(11.9849, abs=1e-4)
    assert hold == pytest.approx(-0.042, abs=1e-4)


def test_worst_slacks_missing_hold_fails():
    log = case("timing_slow.log").replace("worst slack min -0.0420\n", "")
    with pytest.raises(ReportError, match="worst slack min"):
        worst_slacks(log)


def test_worst_slacks_without_a_constrained_path_fail():
    log = case("timing_slow.log").replace("worst slack max 11.9849", "worst slack max INF")
    with pytest.raises(ReportError, match="unread line"):
        worst_slacks(log)


def test_standard_cells_known():
    count, area = standard_cells(case("timing_slow.log"))
    assert count == 1756
    assert area == pytest.approx(28095.984, abs=1e-3)


def test_standard_cells_missing_or_empty_fail():
    log = case("timing_slow.log")
    with pytest.raises(ReportError, match="standard cell area"):
        standard_cells(log.replace("standard cell area um2 28095.984\n", ""))
    with pytest.raises(ReportError, match="0 standard cells"):
        standard_cells(log.replace("count 1756", "count 0"))


def test_missing_report_fails(tmp_path):
    with pytest.raises(ReportError, match="is missing"):
        read_report(tmp_path / "6_finish.rpt")
