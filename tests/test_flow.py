import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import flow  # noqa: E402
from figures import FigureError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "flow")
SETUP = "finish report_checks -path_delay max"
HOLD = "finish report_checks -path_delay min"


def case(name):
    with open(os.path.join(CASES, name)) as stream:
        return stream.read()


# SECTIONS
def test_sections_are_split_by_title():
    found = flow.sections(case("finish.rpt"))
    assert "finish report_worst_slack" in found
    assert found["finish report_worst_slack"].strip() == "worst slack max 598.56"
    assert SETUP in found and SETUP + " reg to reg" in found


# SLACK
def test_worst_setup_slack_over_path_groups():
    assert flow.worst_slack(case("finish.rpt"), SETUP) == pytest.approx(598.56)


def test_worst_hold_slack_over_corners():
    assert flow.worst_slack(case("finish.rpt"), HOLD) == pytest.approx(0.20)


def test_violated_hold_is_negative():
    assert flow.worst_slack(case("finish_violated.rpt"), HOLD) == pytest.approx(-0.35)


def test_missing_section_fails():
    with pytest.raises(FigureError, match="path_delay min"):
        flow.worst_slack(case("finish_hold_missing.rpt"), HOLD)


def test_violation_rounded_to_zero_fails():
    with pytest.raises(FigureError, match="resolution"):
        flow.worst_slack(case("finish_rounded.rpt"), HOLD)


def test_unreadable_slack_line_fails():
    text = case("finish.rpt").replace("0.20   slack (MET)", "n/a   slack (MET)")
    with pytest.raises(FigureError, match="cannot read"):
        flow.worst_slack(text, HOLD)


def test_section_without_paths_fails():
    text = case("finish.rpt").replace("slack (MET)", "")
    with pytest.raises(FigureError, match="no path"):
        flow.worst_slack(text, SETUP)


# ROUTER
def test_violations_counted_in_the_router_report():
    assert flow.route_violations(case("route_drc.rpt"), case("route.log")) == 3


def test_clean_route_has_an_empty_report():
    log = case("route.log") + "[INFO DRT-0199]   Number of violations = 0.\n"
    assert flow.route_violations("", log) == 0


def test_log_without_count_fails():
    with pytest.raises(FigureError, match="final count"):
        flow.route_violations("", "[INFO DRT-0195] Start 0th optimization iteration.\n")


def test_report_and_log_must_agree():
    with pytest.raises(FigureError, match="3 violations and its log 0"):
        flow.route_violations(case("route_drc.rpt"), "[INFO DRT-0199]   Number of violations = 0.\n")


def test_unreadable_router_line_fails():
    with pytest.raises(FigureError, match="cannot read"):
        flow.route_violations(case("route_drc.rpt") + "truncated\n", case("route.log"))


# WORK FOLDER
def work_folder(root, files):
    for folder, name, source in files:
        os.makedirs(os.path.join(root, folder, flow.STEM), exist_ok=True)
        shutil.copy(os.path.join(CASES, source), os.path.join(root, folder, flow.STEM, name))


def test_figures_of_a_finished_run(tmp_path):
    work_folder(tmp_path, [("reports", "6_finish.rpt", "finish.rpt"), ("reports", "5_route_drc.rpt", "route_drc.rpt"),
                           ("logs", "5_2_route.log", "route.log")])
    assert flow.figures_of(str(tmp_path)) == pytest.approx(
        {"setup_slack_ns": 598.56, "hold_slack_ns": 0.20, "route_violations": 3})


def test_missing_report_fails(tmp_path):
    work_folder(tmp_path, [("reports", "6_finish.rpt", "finish.rpt"), ("logs", "5_2_route.log", "route.log")])
    with pytest.raises(FigureError, match="5_route_drc.rpt is missing"):
        flow.figures_of(str(tmp_path))
