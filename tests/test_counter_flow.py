from pathlib import Path

import pytest

from lovat import counter_flow

CASES = Path(__file__).parent / "cases" / "counter_flow"


def case(name):
    return (CASES / name).read_text()


def test_known_answer():
    # setup's worst is negative, at slow on CK_DIV; hold's is at fast
    assert counter_flow.worst_slacks(case("corners_known.rpt")) == (-0.1234, 0.0980)


def test_worst_of_either_corner():
    # fast listed first and worst for setup; slow worst for hold
    assert counter_flow.worst_slacks(case("corners_fast_worse.rpt")) == (0.25, 0.05)


@pytest.mark.parametrize("name", ["corners_no_fast_min.rpt", "corners_garbled.rpt"])
def test_incomplete_or_garbled_slacks_fail(name):
    with pytest.raises(counter_flow.FlowError):
        counter_flow.worst_slacks(case(name))


def test_empty_slack_report_fails():
    with pytest.raises(counter_flow.FlowError):
        counter_flow.worst_slacks("")


def test_route_clean():
    assert counter_flow.route_violations(case("route_clean.log"), "") == 0


def test_route_last_count_counts():
    assert counter_flow.route_violations(case("route_two_left.log"), case("drc_two.rpt")) == 2


@pytest.mark.parametrize("log, drc", [("route_unfinished.log", ""), ("route_clean.log", "drc_two.rpt"),
                                      ("corners_known.rpt", "")])
def test_route_unfinished_or_inconsistent_fails(log, drc):
    with pytest.raises(counter_flow.FlowError):
        counter_flow.route_violations(case(log), case(drc) if drc else "")


def test_missing_report_fails(tmp_path):
    logs = tmp_path / "logs" / counter_flow.STAGES
    logs.mkdir(parents=True)
    (logs / "5_2_route.log").write_text(case("route_clean.log"))
    with pytest.raises(counter_flow.FlowError, match="missing"):
        counter_flow.figures(tmp_path)


def test_figures_from_a_finished_flow(tmp_path):
    reports, logs = tmp_path / "reports" / counter_flow.STAGES, tmp_path / "logs" / counter_flow.STAGES
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "6_corners.rpt").write_text(case("corners_known.rpt"))
    (reports / "5_route_drc.rpt").write_text("")
    (logs / "5_2_route.log").write_text(case("route_clean.log"))
    assert counter_flow.figures(tmp_path) == {"setup_slack_ns": -0.1234, "hold_slack_ns": 0.0980,
                                              "route_violations": 0}
