import numpy as np
import pytest

from leanwake import plots


def test_loop_gain_reads_gain_and_phase(tmp_path):
    path = tmp_path / "loop_fast.txt"
    path.write_text(" 1.0e3  30.0  1.0e3  -10.0\n 1.0e5  0.0  1.0e5  -80.0\n 1.0e7  -20.0  1.0e7  -150.0\n")
    freq, gain, phase = plots.loop_gain(path)
    assert freq.tolist() == [1e3, 1e5, 1e7]
    assert gain[1] == 0.0 and phase[1] == -80.0


def test_loop_gain_rejects_mismatched_frequencies(tmp_path):
    path = tmp_path / "loop_fast.txt"
    path.write_text("1 30 1 -10\n2 20 3 -20\n")
    with pytest.raises(plots.PlotError):
        plots.loop_gain(path)


@pytest.mark.parametrize("text", ["", "1 2 3\n4 5 6\n", "1 30 1 -10\n2 x 2 -20\n"])
def test_loop_gain_rejects_garbled_files(tmp_path, text):
    path = tmp_path / "loop_fast.txt"
    path.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.loop_gain(path)


def test_loop_gain_rejects_a_missing_file(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.loop_gain(tmp_path / "none.txt")


def test_thresholds_in_code_order(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("noise\nthreshold code 18 : -3.0e-04 V\nthreshold code 0 : -3.849e-02 V\nthreshold code 63 : 1.19e-01 V\n")
    codes = plots.thresholds(log)
    assert list(codes) == [0, 18, 63]
    assert np.isclose(codes[63], 0.119)


def test_thresholds_need_two_lines(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("threshold code 18 : -3.0e-04 V\nthreshold code 0 : garbled V\n")
    with pytest.raises(plots.PlotError):
        plots.thresholds(log)


def test_bench_figures_reads_the_names_asked(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("id_over_gm_mv = 38.17\n# largest_fast: flicker\nsens_fast_mv = 4.624\nsens_slow_mv = 3.697\n")
    assert plots.bench_figures(log, ("sens_fast_mv", "id_over_gm_mv")) == {"sens_fast_mv": 4.624, "id_over_gm_mv": 38.17}


@pytest.mark.parametrize("text", ["sens_fast_mv = 4.6\n", "sens_fast_mv = 4.6\nsens_slow_mv = n/a\n", ""])
def test_bench_figures_fail_on_a_missing_or_garbled_figure(tmp_path, text):
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.bench_figures(log, ("sens_fast_mv", "sens_slow_mv"))
