"""Tests of the flow bench's report readers, on excerpts written by hand"""

from pathlib import Path

import pytest

from hq.flow_reports import FlowReportError, cell_usage, corner_slacks, route_violations, step_times, worst_slacks

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# worst slack

def test_worst_setup_slack_of_the_flow_report():
    assert worst_slacks(case("flow_finish_known.txt"), sides=("max",)) == {"setup": pytest.approx(0.81)}


def test_flow_report_has_no_hold_line():
    with pytest.raises(FlowReportError, match="no worst slack min"):
        worst_slacks(case("flow_finish_known.txt"))


def test_unparsed_slack_line_fails():
    with pytest.raises(FlowReportError, match="unparsed line"):
        worst_slacks(case("flow_finish_unparsed.txt"), sides=("max",))


def test_slack_line_of_a_side_not_asked_for_fails():
    with pytest.raises(FlowReportError, match="unparsed line"):
        worst_slacks(case("flow_corner_slack_known.txt"), stage="slow", sides=("max",))


def test_missing_section_fails():
    with pytest.raises(FlowReportError, match="no section"):
        worst_slacks(case("flow_report_known.txt"))


def test_corner_slacks_read_each_corner():
    slacks = corner_slacks(case("flow_corner_slack_known.txt"), ["slow", "fast"])
    assert slacks["slow"] == {"setup": pytest.approx(0.8123), "hold": pytest.approx(0.2761)}
    assert slacks["fast"] == {"setup": pytest.approx(3.441), "hold": pytest.approx(-0.004)}


def test_missing_hold_slack_fails():
    with pytest.raises(FlowReportError, match="no worst slack min"):
        corner_slacks(case("flow_corner_slack_no_hold.txt"), ["slow", "fast"])


def test_missing_corner_fails():
    with pytest.raises(FlowReportError, match="no section 'typical report_worst_slack'"):
        corner_slacks(case("flow_corner_slack_known.txt"), ["slow", "typical"])


# route violations

def test_violations_after_the_last_iteration():
    assert route_violations(case("flow_route_known.txt")) == 0


def test_unfinished_routing_fails():
    with pytest.raises(FlowReportError, match="complete"):
        route_violations(case("flow_route_unfinished.txt"))


def test_route_log_without_counts_fails():
    with pytest.raises(FlowReportError, match="no violation count"):
        route_violations(case("flow_report_known.txt"))


# cell usage and step times

def test_cell_usage_reads_the_total_row_less_fill():
    usage = cell_usage(case("flow_report_known.txt"))
    assert usage == {"cells": 1164, "area_um2": pytest.approx(16136.0), "fill_cells": 402,
                     "fill_area_um2": pytest.approx(1520.35)}


def test_unparsed_cell_row_fails():
    with pytest.raises(FlowReportError, match="unparsed line"):
        cell_usage(case("flow_report_unparsed.txt"))


def test_step_times_read_wall_and_cpu():
    times = step_times(case("flow_route_known.txt"))
    assert times["wall_s"] == pytest.approx(62.31)
    assert times["cpu_s"] == pytest.approx(111.72)
