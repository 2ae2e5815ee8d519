import shutil
from pathlib import Path

import pytest

from flow import reports

CASES = Path(__file__).parent / "cases" / "flow"


def test_clean_run_known_answer():
    values = reports.figures(CASES / "clean")
    assert values["drc_violations"] == 0
    assert values["antenna_violations"] == 0
    assert values["unrouted_nets"] == 0
    assert values["violations"] == 0
    assert values["setup_slack_slow_ns"] == pytest.approx(-0.2837)
    assert values["hold_slack_fast_ns"] == pytest.approx(0.1131)
    assert values["setup_slack_ns"] == pytest.approx(-0.2837)
    assert values["hold_slack_ns"] == pytest.approx(0.1131)
    assert values["power_slow_uw"] == pytest.approx(1520.591)
    assert values["power_uw"] == pytest.approx(2322.202)


def test_worst_corner_in_the_other_order():
    # fast comes first here and holds the worse setup slack, slow the worse hold
    values = reports.figures(CASES / "swapped")
    assert values["setup_slack_ns"] == pytest.approx(0.0512)
    assert values["hold_slack_ns"] == pytest.approx(0.0875)
    assert values["power_uw"] == pytest.approx(910.0)


def test_violations_sum_their_parts():
    values = reports.figures(CASES / "swapped")
    assert values["drc_violations"] == 3
    assert values["antenna_violations"] == 2
    assert values["unrouted_nets"] == 1
    assert values["violations"] == 6


def test_router_drc_report_counts_markers():
    text = (CASES / "swapped" / "5_route_drc.rpt").read_text()
    assert reports.drc_violations(text) == 3
    assert reports.drc_violations("") == 0


def test_drc_report_without_markers_fails():
    with pytest.raises(reports.ReportError):
        reports.drc_violations("Short on Metal2\n")


@pytest.mark.parametrize("name", ["corners_missing_hold.rpt", "corners_garbled.rpt", "corners_unconstrained.rpt"])
def test_bad_corner_report_fails(name):
    with pytest.raises(reports.ReportError):
        reports.corner_figures((CASES / name).read_text())


def test_missing_count_fails():
    text = (CASES / "clean" / "6_corners.rpt").read_text().replace("unrouted_nets 0\n", "")
    with pytest.raises(reports.ReportError):
        reports.corner_figures(text)


def test_repeated_figure_fails():
    text = (CASES / "clean" / "6_corners.rpt").read_text()
    with pytest.raises(reports.ReportError):
        reports.corner_figures(text + "corner fast hold_slack_ns 0.5000\n")


@pytest.mark.parametrize("report", ["5_route_drc.rpt", "6_corners.rpt"])
def test_missing_report_fails(tmp_path, report):
    for name in ("5_route_drc.rpt", "6_corners.rpt"):
        shutil.copy(CASES / "clean" / name, tmp_path / name)
    (tmp_path / report).unlink()
    with pytest.raises(reports.ReportError):
        reports.figures(tmp_path)
