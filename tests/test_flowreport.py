"""Short tests of the flow's figures (leanwake/flowreport.py): known reports, the worst slack of two corners
given in both orders, and missing or garbled reports, which must fail."""
from pathlib import Path

import pytest

from leanwake import flowreport

CASES = Path(__file__).parent / "cases"


def timing(corner, setup, hold, late=5.0, early=5.0, gate_setup=400.0, gate_hold=1.0):
    return {"corner": corner, "setup_slack_ns": setup, "hold_slack_ns": hold,
            "clock_gate_setup_slack_ns": gate_setup, "clock_gate_hold_slack_ns": gate_hold,
            "derate_late_pct": late, "derate_early_pct": early,
            "derate_sdc_late_pct": late, "derate_sdc_early_pct": early}


LAYOUT = {"drc_markers": 0, "antenna_nets": 0, "unrouted_nets": 0, "power_uw": 1.0,
          "power_always_on_registers_uw": 0.25, "power_gated_registers_uw": 0.125, "power_clock_tree_uw": 0.5,
          "count_always_on_registers": 9, "count_gated_registers": 98, "count_clock_tree": 20, "registers": 107}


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
    # 0.8 uW of which 0.2 always-on, 0.05 gated, 0.4 clock tree and the other 0.15 uW
    assert "logic_power_always_on_registers_uw = 0.2000" in out and "logic_power_gated_registers_uw = 0.0500" in out
    assert "logic_power_clock_tree_uw = 0.4000" in out and "logic_power_other_uw = 0.1500" in out
    assert "always_on_registers = 9" in out and "gated_registers = 98" in out
    # the clock gates' setup slack of the slow corner, their hold slack of the fast one
    assert "clock_gate_setup_slack_ns = 472.0249" in out and "clock_gate_hold_slack_ns = 0.5000" in out


def test_power_parts_beyond_the_total_fail():
    with pytest.raises(flowreport.FlowReportError, match="parts"):
        flowreport.figures([timing("slow", 1.0, 1.0)], dict(LAYOUT, power_clock_tree_uw=0.75))
    with pytest.raises(flowreport.FlowReportError, match="parts"):
        flowreport.figures([timing("slow", 1.0, 1.0)], dict(LAYOUT, power_gated_registers_uw=-0.125))


def test_registers_missing_from_both_domains_fail():
    with pytest.raises(flowreport.FlowReportError, match="registers"):
        flowreport.figures([timing("slow", 1.0, 1.0)], dict(LAYOUT, count_gated_registers=97))


def test_layout_report_without_the_power_split_fails(tmp_path):
    text = (CASES / "flow_layout.rpt").read_text()
    report = tmp_path / "layout.rpt"
    report.write_text("\n".join(line for line in text.splitlines() if not line.startswith("power_clock_tree_uw")))
    with pytest.raises(flowreport.FlowReportError, match="power_clock_tree_uw"):
        flowreport.read(report, flowreport.LAYOUT)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_slack_in_either_order(order):
    corners = [timing("slow", 369.5, 0.25), timing("fast", 372.0, -0.125, late=5.5)][::order]
    result = flowreport.figures(corners, LAYOUT)
    assert result["setup_slack_ns"] == 369.5 and result["hold_slack_ns"] == -0.125
    assert result["derate_pct"] == 5.0


@pytest.mark.parametrize("order", [1, -1])
def test_worst_clock_gate_slack_in_either_order(order):
    corners = [timing("slow", 1.0, 1.0, gate_setup=300.0, gate_hold=2.0),
               timing("fast", 1.0, 1.0, gate_setup=350.0, gate_hold=-0.25)][::order]
    result = flowreport.figures(corners, LAYOUT)
    assert result["clock_gate_setup_slack_ns"] == 300.0 and result["clock_gate_hold_slack_ns"] == -0.25


def test_timing_report_without_the_clock_gate_check_fails():
    report = timing("slow", 1.0, 1.0)
    del report["clock_gate_hold_slack_ns"]
    with pytest.raises(flowreport.FlowReportError, match="clock_gate_hold_slack_ns"):
        flowreport.figures([report], LAYOUT)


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
        flowreport.figures([timing("slow", 1.0, 1.0)], {name: value for name, value in LAYOUT.items() if name != "power_uw"})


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
