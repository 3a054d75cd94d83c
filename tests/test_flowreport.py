"""Short tests of the flow's figures (leanwake/flowreport.py): known reports, the worst slack of two corners
given in both orders, and missing or garbled reports, which must fail."""
from pathlib import Path

import pytest

from leanwake import flowreport

CASES = Path(__file__).parent / "cases"


def timing(corner, setup, hold, late=5.0, early=5.0):
    return {"corner": corner, "setup_slack_ns": setup, "hold_slack_ns": hold,
            "derate_late_pct": late, "derate_early_pct": early,
            "derate_sdc_late_pct": late, "derate_sdc_early_pct": early}


LAYOUT = {"drc_markers": 0, "antenna_nets": 0, "unrouted_nets": 0, "power_uw": 1.0}


def test_known_reports(capsys):
    code = flowreport.main(["--timing", str(CASES / "flow_slow.rpt"), str(CASES / "flow_fast.rpt"),
                            "--layout", str(CASES / "flow_layout.rpt")])
    out = capsys.readouterr().out
    assert code == 0
    # the setup slack of the slow corner, the hold slack of the fast one, the fast corner's early derate
    assert "setup_slack_ns = 369.5611" in out and "hold_slack_ns = 0.0625" in out
    assert "derate_pct = 4.8000" in out
    # 1 DRC marker and 2 antenna nets
    assert "violations = 3" in out and "logic_power_uw = 0.8000" in out
    assert "setup_slack_fast_ns = 371.2500" in out and "hold_slack_slow_ns = 0.1040" in out


@pytest.mark.parametrize("order", [1, -1])
def test_worst_slack_in_either_order(order):
    corners = [timing("slow", 369.5, 0.25), timing("fast", 372.0, -0.125, late=5.5)][::order]
    result = flowreport.figures(corners, LAYOUT)
    assert result["setup_slack_ns"] == 369.5 and result["hold_slack_ns"] == -0.125
    assert result["derate_pct"] == 5.0


@pytest.mark.parametrize("order", [1, -1])
def test_least_derate_in_either_order(order):
    corners = [timing("slow", 1.0, 1.0, early=4.0), timing("fast", 1.0, 1.0, late=6.0)][::order]
    assert flowreport.figures(corners, LAYOUT)["derate_pct"] == 4.0


def test_timer_derate_that_disagrees_with_the_sdc_fails():
    # the SDC states 5 % but the timer's arrivals moved by half of it
    report = dict(timing("slow", 1.0, 1.0), derate_late_pct=2.5)
    with pytest.raises(flowreport.FlowReportError, match="late derate"):
        flowreport.figures([report], LAYOUT)


def test_a_negative_setup_slack_is_kept():
    result = flowreport.figures([timing("slow", -1.5, 0.2), timing("fast", 3.0, 0.1)], LAYOUT)
    assert result["setup_slack_ns"] == -1.5


def test_unrouted_nets_count_as_violations():
    result = flowreport.figures([timing("slow", 1.0, 1.0)], dict(LAYOUT, unrouted_nets=4))
    assert result["violations"] == 4


def test_garbled_number_fails(capsys):
    code = flowreport.main(["--timing", str(CASES / "flow_garbled.rpt"), "--layout", str(CASES / "flow_layout.rpt")])
    assert code == 2 and "hold_slack_ns" in capsys.readouterr().err


def test_missing_report_fails(capsys):
    code = flowreport.main(["--timing", str(CASES / "flow_slow.rpt"), str(CASES / "no_such.rpt"),
                            "--layout", str(CASES / "flow_layout.rpt")])
    assert code == 2 and "no_such.rpt" in capsys.readouterr().err


def test_missing_figure_fails():
    with pytest.raises(flowreport.FlowReportError, match="power_uw"):
        flowreport.figures([timing("slow", 1.0, 1.0)], {"drc_markers": 0, "antenna_nets": 0, "unrouted_nets": 0})


def test_layout_report_without_counts_fails(capsys):
    # a timing report given as the layout report has no violation counts
    code = flowreport.main(["--timing", str(CASES / "flow_slow.rpt"), "--layout", str(CASES / "flow_fast.rpt")])
    assert code == 2 and "drc_markers" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["setup_slack_ns", "setup_slack_ns 1.0 ns", "setup_slack_ns 1.0\nsetup_slack_ns 2.0",
                                  "drc_markers inf"])
def test_garbled_lines_fail(text):
    with pytest.raises(flowreport.FlowReportError):
        flowreport.parse(text)


def test_fractional_count_fails():
    with pytest.raises(flowreport.FlowReportError, match="count"):
        flowreport.figures([timing("slow", 1.0, 1.0)], dict(LAYOUT, drc_markers=0.5))


def test_cpu_time(tmp_path):
    good = tmp_path / "cpu.txt"
    good.write_text("250.25 12.5\n")
    assert flowreport.cpu_seconds(good) == pytest.approx(262.75)
    bad = tmp_path / "bad.txt"
    bad.write_text("Command exited with non-zero status 2\n")
    with pytest.raises(flowreport.FlowReportError):
        flowreport.cpu_seconds(bad)
