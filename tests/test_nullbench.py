"""Short tests of the null and drift benches' reading and arithmetic (leanwake/nullbench.py): known
thresholds, the choice of the nearer code in both orders, the drift's sign both ways, a threshold at the
edge of the range, and missing or garbled output that must fail."""
import pytest

from leanwake import nullbench

OUT = """ngspice chatter
search_code = 17
threshold_null_uv = -2.0
threshold_step_uv = 18.0
step_code = 21
"""
DRIFT_OUT = """ngspice chatter
search_code = 17
step_code = 21
threshold_null_uv = -2.0
threshold_late_uv = 1.0
detector_offset_uv = -1234.5
"""


def test_known_thresholds():
    result = nullbench.figures(nullbench.parse(OUT))
    assert result["lsb_uv"] == pytest.approx(5.0)           # (18 - (-2)) / 4
    assert result["null_code"] == 17 and result["residual_uv"] == pytest.approx(2.0)
    assert result["untrimmed_uv"] == pytest.approx(3.0)     # |-2 + (18 - 17) * 5|
    assert "drift_uv" not in result


def test_drift_keeps_its_sign():
    up = nullbench.drift_figures(nullbench.parse(DRIFT_OUT, nullbench.DRIFT_NAMES))
    assert up == {"drift_uv": pytest.approx(3.0), "detector_offset_uv": pytest.approx(-1234.5)}
    swapped = DRIFT_OUT.replace("null_uv = -2.0", "null_uv = X").replace("late_uv = 1.0", "late_uv = -2.0")
    down = nullbench.drift_figures(nullbench.parse(swapped.replace("X", "1.0"), nullbench.DRIFT_NAMES))
    assert down["drift_uv"] == pytest.approx(-3.0)


def test_drift_outside_the_range_or_missing_fails():
    with pytest.raises(nullbench.BenchError):
        nullbench.drift_figures(nullbench.parse(DRIFT_OUT.replace("late_uv = 1.0", "late_uv = -63.5"),
                                                nullbench.DRIFT_NAMES))
    with pytest.raises(nullbench.BenchError):
        nullbench.parse(DRIFT_OUT.replace("threshold_late_uv = 1.0\n", ""), nullbench.DRIFT_NAMES)
    with pytest.raises(nullbench.BenchError):
        nullbench.parse(OUT, nullbench.DRIFT_NAMES)
    with pytest.raises(nullbench.BenchError):
        nullbench.parse(DRIFT_OUT.replace("detector_offset_uv = -1234.5\n", ""), nullbench.DRIFT_NAMES)


def test_the_next_code_up_is_taken_when_nearer_zero():
    raw = nullbench.parse(OUT.replace("threshold_null_uv = -2.0", "threshold_null_uv = -4.0"))
    result = nullbench.figures(raw)                          # lsb 5.5: code 18 sits at +1.5 uV
    assert result["null_code"] == 18 and result["residual_uv"] == pytest.approx(1.5)
    assert result["untrimmed_uv"] == pytest.approx(1.5)


def test_the_search_code_stays_when_nearer_zero():
    raw = nullbench.parse(OUT.replace("threshold_null_uv = -2.0", "threshold_null_uv = -1.0"))
    result = nullbench.figures(raw)                          # code 18 would sit at +3.75 uV
    assert result["null_code"] == 17 and result["residual_uv"] == pytest.approx(1.0)


def test_threshold_at_the_edge_of_the_range_fails():
    with pytest.raises(nullbench.BenchError):
        nullbench.figures(nullbench.parse(OUT.replace("threshold_step_uv = 18.0", "threshold_step_uv = 63.5")))


def test_step_at_the_top_code_fails():
    with pytest.raises(nullbench.BenchError):
        nullbench.figures(nullbench.parse(OUT.replace("search_code = 17", "search_code = 63").replace("step_code = 21", "step_code = 63")))


def test_missing_and_garbled_output_fail():
    with pytest.raises(nullbench.BenchError):
        nullbench.parse(OUT.replace("threshold_step_uv = 18.0\n", ""))
    with pytest.raises(nullbench.BenchError):
        nullbench.parse(OUT.replace("threshold_step_uv = 18.0", "threshold_step_uv = nan?"))


def test_logic_waits_are_read_from_the_rtl(tmp_path):
    waits = nullbench.logic_waits()
    assert set(waits) == {"T_DET", "T_1", "T_2R", "T_2"} and all(value > 0 for value in waits.values())
    (tmp_path / "bad.sv").write_text("module x; endmodule\n")
    with pytest.raises(nullbench.BenchError):
        nullbench.logic_waits(tmp_path / "bad.sv")


def test_deck_opens_the_settle_lines_in_order():
    text = nullbench.deck("h.spice", "n.spice", 1.8, {"T_DET": 16, "T_1": 16, "T_2R": 80, "T_2": 8})
    params = dict(word.split("=") for word in text.split(".param ", 1)[1].split("\n", 1)[0].split())
    assert float(params["t_sdet"]) < float(params["t_s1"]) < float(params["t_s2"]) < float(params["t_s2r"])
    assert float(params["t_s2"]) - float(params["t_s1"]) == pytest.approx(16 * 1.25e-6)
    assert float(params["t_s2r"]) - float(params["t_s2"]) == pytest.approx(80 * 1.25e-6)


def test_deck_waits_less_as_the_bisection_narrows():
    text = nullbench.deck("h.spice", "n.spice", 1.8, {"T_DET": 16, "T_1": 16, "T_2R": 80, "T_2": 8})
    assert "compose settle values 6 5 4 4 3 3 3" in text and "while s < 7" in text
    assert list(nullbench.SETTLE_CLOCKS) == sorted(nullbench.SETTLE_CLOCKS, reverse=True)


def test_only_the_drift_deck_waits_and_reads_late():
    waits = {"T_DET": 16, "T_1": 16, "T_2R": 80, "T_2": 8}
    null, drift = nullbench.deck("h", "n", 1.8, waits), nullbench.deck("h", "n", 1.8, waits, ("null", "late"))
    assert "450u" not in null and "threshold_step_uv" in null and "threshold_late_uv" not in null
    assert "450u" in drift and "threshold_late_uv" in drift and "threshold_step_uv" not in drift
    assert drift.index("threshold_null_uv") < drift.index("450u") < drift.index("threshold_late_uv")


def test_unknown_argument_fails():
    with pytest.raises(SystemExit):
        nullbench.main(["--drfit"])


def test_missing_or_garbled_environment_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert nullbench.main([]) == 2
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"),
                        ("SIGNOFF_VDD", "1.8 V")):
        monkeypatch.setenv(name, value)
    assert nullbench.main([]) == 2
