import re
from pathlib import Path

import pytest

import flow
from flow import FlowError

CASES = Path(__file__).parent / "cases/flow"


def case(name):
    return (CASES / name).read_text()


def swap_paths(report, title):
    """The report with the two paths of a report_checks section in the other order."""
    body = flow.section(report, title)
    first, second = re.split(r"(?=^Startpoint:)", body, flags=re.MULTILINE)[1:3]
    return report.replace(body, second.rstrip("\n") + "\n\n\n" + first)


# TIMING
def test_setup_and_hold_are_the_worst_paths_at_either_corner():
    (setup, setup_corner), (hold, hold_corner) = flow.timing(case("finish.rpt"))
    assert (setup, setup_corner) == (-0.62, "slow")
    assert (hold, hold_corner) == (0.07, "slow")


@pytest.mark.parametrize("title", ["report_checks -path_delay max", "report_checks -path_delay min"])
def test_worst_slack_does_not_depend_on_the_order(title):
    report = case("finish.rpt")
    swapped = swap_paths(report, title)
    assert swapped != report
    assert flow.timing(swapped) == flow.timing(report)


def test_a_slack_marked_against_its_sign_fails():
    report = case("finish.rpt").replace("-0.62   slack (VIOLATED)", "-0.62   slack (MET)")
    with pytest.raises(FlowError, match="marked"):
        flow.timing(report)


def test_a_miss_that_rounds_to_zero_stays_negative():
    report = case("finish.rpt").replace("-0.62   slack (VIOLATED)", "-0.00   slack (VIOLATED)")
    report = report.replace("worst slack max -0.62", "worst slack max -0.00")
    (setup, corner), _ = flow.timing(report)
    assert setup < 0 and corner == "slow"


def test_a_path_at_another_corner_fails():
    report = case("finish.rpt").replace("Corner: fast", "Corner: nokit", 1)
    with pytest.raises(FlowError, match="unexpected corner"):
        flow.timing(report)


def test_a_garbled_slack_line_fails():
    with pytest.raises(FlowError, match="without a corner or a slack"):
        flow.timing(case("finish_garbled.rpt"))


def test_a_setup_that_disagrees_with_the_worst_slack_line_fails():
    report = case("finish.rpt").replace("worst slack max -0.62", "worst slack max -1.40")
    with pytest.raises(FlowError, match="worst slack"):
        flow.timing(report)


def test_a_report_without_hold_paths_fails():
    report = case("finish.rpt")
    body = flow.section(report, "report_checks -path_delay min")
    with pytest.raises(FlowError, match="no timing path"):
        flow.timing(report.replace(body, "\n"))


# ROUTING
def test_drc_count_is_the_last_iteration():
    assert flow.drc_count(case("route.log")) == 0


def test_drc_count_of_a_log_that_stops_with_violations():
    log = case("route.log").replace("Number of violations = 0.", "Number of violations = 3.")
    assert flow.drc_count(log) == 3


def test_drc_report_lists_each_violation():
    assert flow.drc_report_count(case("route_drc.rpt")) == 2
    assert flow.drc_report_count("") == 0


def test_a_garbled_drc_report_fails():
    with pytest.raises(FlowError, match="no violation it can read"):
        flow.drc_report_count("violation: Short\n  srcs: net12 net40\n")


def test_antennas_are_read_from_the_last_check():
    assert flow.antenna_count(case("route.log")) == (1, 2)


def test_a_log_without_a_violation_count_or_antenna_check_fails():
    with pytest.raises(FlowError, match="no violation count"):
        flow.drc_count("[INFO DRT-0195] Start detail routing.\n")
    with pytest.raises(FlowError, match="no antenna check"):
        flow.antenna_count("[INFO DRT-0199]   Number of violations = 0.\n")


# POWER AND SIZE
def test_power_of_each_corner():
    powers = flow.power_by_corner(case("finish.rpt"))
    assert powers == {"slow": pytest.approx(3.27e-3), "fast": pytest.approx(4.72e-3)}


def test_a_missing_corner_power_fails():
    report = case("finish.rpt").rsplit("Corner: fast", 1)[0]
    with pytest.raises(FlowError, match="no power report for fast"):
        flow.power_by_corner(report)


def test_a_garbled_total_power_fails():
    report = case("finish.rpt").replace("3.27e-03 100.0%", "3.2?e-03 100.0%")
    with pytest.raises(FlowError, match="unreadable total power"):
        flow.power_by_corner(report)


def test_cell_count_leaves_out_fill_and_tap_cells():
    assert flow.cell_count(case("report.log")) == 4183 - 1210 - 532


def test_a_log_without_cell_usage_fails():
    with pytest.raises(FlowError, match="no cell type report"):
        flow.cell_count("Report metrics stage 6, finish...\n")


# FILES
def test_a_folder_without_the_final_report_fails(tmp_path):
    with pytest.raises(FlowError, match="missing report"):
        flow.figures(tmp_path)


def finished_folder(folder, drc_report):
    reports = folder / "reports" / flow.DESIGN
    logs = folder / "logs" / flow.DESIGN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "6_finish.rpt").write_text(case("finish.rpt"))
    (reports / "5_route_drc.rpt").write_text(drc_report)
    (logs / "5_2_route.log").write_text(case("route.log"))
    (logs / "6_report.log").write_text(case("report.log"))


def test_figures_of_a_finished_folder(tmp_path):
    finished_folder(tmp_path, "")
    values = flow.figures(tmp_path)
    assert values["setup_slack_ns"] == -0.62
    assert values["hold_slack_ns"] == 0.07
    assert values["drc_violations"] == 0
    assert values["antenna_violations"] == 1
    assert values["power_ma"] == pytest.approx(4.72e-3 / 1.8 * 1e3)
    assert values["cell_count"] == 2441


def test_a_drc_report_that_disagrees_with_the_log_fails(tmp_path):
    finished_folder(tmp_path, case("route_drc.rpt"))
    with pytest.raises(FlowError, match="router counted 0"):
        flow.figures(tmp_path)

