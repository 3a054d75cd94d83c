"""Short tests of the start-up measurement (leanwake/settle.py): exponential settling with known time
constants, outputs given in both orders, READY never rising, and missing or garbled input."""
from pathlib import Path

import numpy as np
import pytest

from leanwake import settle

CASES = Path(__file__).parent / "cases"
TIME = np.arange(0, 1001) * 1e-6


def test_known_exponential_settling_time():
    signal = 0.6 + 0.05 * np.exp(-TIME / 20e-6)
    # |0.05 exp(-t/20us)| <= 1 mV from t = 20 us * ln 50 = 78.24 us: the next sample is 79 us.
    assert settle.settling_time(TIME, signal, 1e-3) == pytest.approx(79e-6)
    # A tolerance twice as wide settles 20 us * ln 2 = 13.9 us earlier.
    assert settle.settling_time(TIME, signal, 2e-3) == pytest.approx(65e-6)


def test_worst_output_decides_in_either_order():
    fast = 0.6 + 0.05 * np.exp(-TIME / 20e-6)
    # Within 2 mV of its last sample (0.9 - 0.2 exp(-5)) from 200 us * ln(1 / (0.01 + exp(-5))) = 818.1 us.
    slow = 0.9 - 0.2 * np.exp(-TIME / 200e-6)
    ready = np.where(TIME >= 700e-6, 1.8, 0.0)
    one = settle.startup(TIME, ready, [fast, slow], [1e-3, 2e-3], 0.9)
    two = settle.startup(TIME, ready, [slow, fast], [2e-3, 1e-3], 0.9)
    assert one["ready_us"] == pytest.approx(819.0) and two["ready_us"] == pytest.approx(819.0)


def test_ready_decides_when_outputs_settle_first():
    fast = 0.6 + 0.05 * np.exp(-TIME / 20e-6)
    ready = np.where(TIME >= 700e-6, 1.8, 0.0)
    assert settle.startup(TIME, ready, [fast], [1e-3], 0.9)["ready_us"] == pytest.approx(700.0)


def test_ready_that_falls_again_counts_from_its_last_rise():
    ready = np.where((TIME >= 300e-6) & (TIME < 400e-6) | (TIME >= 650e-6), 1.8, 0.0)
    assert settle.ready_time(TIME, ready, 0.9) == pytest.approx(650e-6)


def test_ready_never_high_gives_the_record_end():
    result = settle.startup(TIME, np.zeros_like(TIME), [np.full_like(TIME, 0.6)], [1e-3], 0.9)
    assert result["ready_rise_us"] is None and result["ready_us"] == pytest.approx(1000.0)


def test_output_still_moving_gives_the_record_end():
    ramp = 0.6 + 1e-3 * TIME / 1e-6 * 1e-2   # 10 uV a microsecond, never within 1 uV of its end
    ready = np.where(TIME >= 100e-6, 1.8, 0.0)
    assert settle.startup(TIME, ready, [ramp], [1e-6], 0.9)["ready_us"] == pytest.approx(1000.0)


def test_file_case(capsys):
    code = settle.main([str(CASES / "settle_ok.txt"), "--names", "a,b", "--tol", "1e-3,2e-3", "--vdd", "1.8"])
    out = capsys.readouterr().out
    assert code == 0
    assert "settle_a_us = 79.000" in out and "settle_b_us = 461.000" in out and "ready_us = 700.000" in out


def test_garbled_file_fails(capsys):
    code = settle.main([str(CASES / "settle_garbled.txt"), "--names", "a,b", "--tol", "1e-3,2e-3", "--vdd", "1.8"])
    assert code == 2 and "ready_us" not in capsys.readouterr().out


def test_missing_file_and_wrong_count_fail(tmp_path, capsys):
    assert settle.main([str(tmp_path / "none.txt"), "--names", "a", "--tol", "1e-3", "--vdd", "1.8"]) == 2
    assert settle.main([str(CASES / "settle_ok.txt"), "--names", "a", "--tol", "1e-3", "--vdd", "1.8"]) == 2
    assert settle.main([str(CASES / "settle_ok.txt"), "--names", "a,b", "--tol", "1e-3", "--vdd", "1.8"]) == 2
    assert "ready_us" not in capsys.readouterr().out


def test_tolerance_must_be_positive():
    with pytest.raises(settle.SettleError):
        settle.settling_time(TIME, TIME, 0.0)


def test_clock_ripple_is_averaged_out_only_with_a_window():
    time = np.arange(0, 4000) * 0.25e-6                     # 1 ms in 0.25 us steps
    ripple = np.where((np.arange(4000) % 5) == 0, 3e-3, -0.75e-3)   # mean zero over 5 samples (1.25 us)
    signal = 0.9 + 0.05 * np.exp(-time / 20e-6) + ripple
    ready = np.where(time >= 700e-6, 1.8, 0.0)
    plain = settle.startup(time, ready, [signal], [1e-3], 0.9)
    smooth = settle.startup(time, ready, [signal], [1e-3], 0.9, window=1.25e-6)
    assert plain["ready_us"] > 995.0                        # the ripple keeps leaving the band to the end
    assert smooth["settle_us"][0] == pytest.approx(79.5, abs=1.5) and smooth["ready_us"] == pytest.approx(700.0)


def test_averaging_needs_equal_steps():
    with pytest.raises(settle.SettleError):
        settle.averaged(np.array([0.0, 1.0, 3.0]), np.zeros(3), 1.0)


def test_an_output_settled_away_from_its_idle_level_counts_as_unsettled():
    stuck = np.full_like(TIME, 0.62)            # out1 - VCM1 at a rail: still, but not idle
    idle = 0.002 * np.exp(-TIME / 20e-6)
    ready = np.where(TIME >= 700e-6, 1.8, 0.0)
    assert settle.startup(TIME, ready, [idle, stuck], [1e-3, 1e-3], 0.9)["ready_us"] == pytest.approx(700.0)
    bad = settle.startup(TIME, ready, [idle, stuck], [1e-3, 1e-3], 0.9, bands=[0.05, 0.05])
    assert bad["ready_us"] == pytest.approx(1000.0)
    swapped = settle.startup(TIME, ready, [stuck, idle], [1e-3, 1e-3], 0.9, bands=[0.05, 0.05])
    assert swapped["ready_us"] == pytest.approx(1000.0)


def test_idle_option_names_must_be_watched(capsys):
    code = settle.main([str(CASES / "settle_ok.txt"), "--names", "a,b", "--tol", "1e-3,2e-3", "--idle", "c=0.1", "--vdd", "1.8"])
    assert code == 2 and "ready_us" not in capsys.readouterr().out


def test_until_judges_the_record_up_to_that_time_only():
    fast = 0.6 + 0.05 * np.exp(-TIME / 20e-6)
    # READY falls at 800 us and the output steps at 850 us, after the window of 750 us
    ready = np.where((TIME >= 700e-6) & (TIME < 800e-6), 1.8, 0.0)
    moved = np.where(TIME >= 850e-6, fast + 0.1, fast)
    time, (ready_cut, moved_cut) = settle.cut(TIME, [ready, moved], 750e-6)
    assert time[-1] == pytest.approx(750e-6)
    assert settle.startup(time, ready_cut, [moved_cut], [1e-3], 0.9)["ready_us"] == pytest.approx(700.0)
    assert settle.startup(TIME, ready, [moved], [1e-3], 0.9)["ready_us"] == pytest.approx(1000.0)


def test_until_past_the_record_end_fails(capsys):
    with pytest.raises(settle.SettleError):
        settle.cut(TIME, [TIME], 1001e-6)
    code = settle.main([str(CASES / "settle_ok.txt"), "--names", "a,b", "--tol", "1e-3,2e-3", "--vdd", "1.8",
                        "--until", "1.2e-3"])
    assert code == 2 and "ready_us" not in capsys.readouterr().out


def test_until_inside_the_record_reads_the_same_case(capsys):
    code = settle.main([str(CASES / "settle_ok.txt"), "--names", "a,b", "--tol", "1e-3,2e-3", "--vdd", "1.8",
                        "--until", "900e-6"])
    out = capsys.readouterr().out
    # out_b's last sample is now at 900 us: within 2 mV of it from 100 us * ln(0.2 / (0.002 + 0.2 exp(-9))) = 459.7 us
    assert code == 0 and "settle_a_us = 79.000" in out and "settle_b_us = 460.000" in out
