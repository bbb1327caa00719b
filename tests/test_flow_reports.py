from pathlib import Path

import pytest

from ragsum.flow_reports import ReportError, antenna_count, main, route_drc_count, worst_slack

CASES = Path(__file__).parent / "cases"


def text(name):
    return (CASES / name).read_text()


def test_clean_route_counts_zero():
    log = text("flow_route_clean.log")
    assert route_drc_count("", log) == 0
    assert antenna_count("", log) == 0


def test_last_counts_of_the_log_are_taken():
    log = text("flow_route_dirty.log")
    assert route_drc_count(text("flow_drc_two.rpt"), log) == 2
    assert antenna_count(text("flow_antenna_one.rpt"), log) == 1


@pytest.mark.parametrize("report,log", [
    ("", "flow_route_dirty.log"),
    ("flow_drc_two.rpt", "flow_route_clean.log"),
    ("flow_drc_garbled.rpt", "flow_route_dirty.log"),
    ("", "flow_timing_slow_worse.log"),
])
def test_route_report_and_log_must_agree(report, log):
    with pytest.raises(ReportError):
        route_drc_count(text(report) if report else "", text(log))


def test_antenna_report_must_match_the_log():
    with pytest.raises(ReportError):
        antenna_count(text("flow_antenna_one.rpt"), text("flow_route_clean.log"))
    with pytest.raises(ReportError):
        antenna_count("", text("flow_route_dirty.log"))


def test_worst_slack_in_both_orders():
    assert worst_slack(text("flow_timing_slow_worse.log")) == (12.5, 0.12)
    assert worst_slack(text("flow_timing_fast_worse.log")) == (-12.5, 0.12)


@pytest.mark.parametrize("name", ["flow_timing_one_corner.log", "flow_timing_garbled.log",
                                  "flow_timing_unit_slip.log", "flow_route_clean.log"])
def test_bad_timing_fails(name):
    with pytest.raises(ReportError):
        worst_slack(text(name))


def test_main_prints_the_sum(capsys):
    status = main(["--drc", str(CASES / "flow_drc_two.rpt"),
                   "--antenna", str(CASES / "flow_antenna_one.rpt"),
                   "--route-log", str(CASES / "flow_route_dirty.log"),
                   "--timing", str(CASES / "flow_timing_fast_worse.log")])
    assert status == 0
    assert capsys.readouterr().out.split("\n")[:3] == [
        "violations = 3", "setup_slack_ns = -12.5000", "hold_slack_ns = 0.1200"]


def test_main_fails_on_a_missing_report(capsys):
    status = main(["--drc", str(CASES / "no_such_report.rpt"),
                   "--antenna", str(CASES / "flow_antenna_one.rpt"),
                   "--route-log", str(CASES / "flow_route_dirty.log"),
                   "--timing", str(CASES / "flow_timing_slow_worse.log")])
    assert status == 1
    assert "=" not in capsys.readouterr().out
