"""Short tests of the ramp threshold (leanwake/ramp.py): a ramp with a known crossing, a threshold below
zero, a swapped DOUT, READY falling on the ramp, and missing or garbled input."""
import numpy as np
import pytest

from leanwake import ramp

VDD = 1.8
TIME = np.arange(0, 2001) * 0.25e-6            # 500 us in 0.25 us steps
START = 100e-6
QUIET = (80e-6, 90e-6)
OFFSET = 1.3e-3                                 # the detector pair's own offset, which the quiet level removes


def detector(low, slope):
    """The detector's output: its offset, then `low` volts from 95 us, then a ramp of `slope` from START."""
    return OFFSET + np.where(TIME >= 95e-6, low, 0.0) + slope * np.clip(TIME - START, 0, None)


def decisions(signal, level):
    """DOUT: 1 where the detector output exceeds the quiet level by `level`, from 97 us on (MARGIN 0
    after the step to the ramp's low level; the margin holds DOUT low before)."""
    return np.where((TIME >= 97e-6) & (signal - OFFSET > level), VDD, 0.0)


def test_known_crossing():
    signal = detector(-20e-6, 0.5)             # 0.5 uV/us from -20 uV
    dout = decisions(signal, 7e-6)
    value, index = ramp.threshold(TIME, np.full_like(TIME, VDD), dout, signal, START, QUIET, VDD)
    # -20 uV + 0.5 uV/us * 54.25 us is the first sample above 7 uV: 7.125 uV
    assert value == pytest.approx(7.125e-6, abs=1e-9) and TIME[index] == pytest.approx(154.25e-6)


def test_threshold_below_zero_keeps_its_sign():
    signal = detector(-20e-6, 0.5)
    value, _ = ramp.threshold(TIME, np.full_like(TIME, VDD), decisions(signal, -6e-6), signal, START, QUIET, VDD)
    assert value == pytest.approx(-5.875e-6, abs=1e-9)


def test_dout_high_before_the_ramp_fails():
    signal = detector(-20e-6, 0.5)
    # DOUT inverted: high through the quiet window, low once the ramp passes 7 uV
    swapped = VDD - decisions(signal, 7e-6)
    with pytest.raises(ramp.RampError):
        ramp.threshold(TIME, np.full_like(TIME, VDD), swapped, signal, START, QUIET, VDD)


def test_no_crossing_and_ready_low_fail():
    signal = detector(-20e-6, 0.5)
    ready = np.full_like(TIME, VDD)
    with pytest.raises(ramp.RampError):
        ramp.threshold(TIME, ready, decisions(signal, 1.0), signal, START, QUIET, VDD)
    ready[TIME >= 120e-6] = 0.0
    with pytest.raises(ramp.RampError):
        ramp.threshold(TIME, ready, decisions(signal, 7e-6), signal, START, QUIET, VDD)


def test_quiet_window_outside_the_record_fails():
    signal = detector(-20e-6, 0.5)
    with pytest.raises(ramp.RampError):
        ramp.threshold(TIME, np.full_like(TIME, VDD), decisions(signal, 7e-6), signal, START, (90e-6, 110e-6), VDD)


def write_record(path, signal, dout, code=18, garble=False):
    bits = [np.full_like(TIME, VDD * ((code >> shift) & 1)) for shift in range(5, -1, -1)]
    columns = [np.full_like(TIME, VDD), dout, signal] + bits
    rows = [" ".join(f"{TIME[k]:.6e} {column[k]:.9e}" for column in columns) for k in range(len(TIME))]
    if garble:
        rows[300] = rows[300].replace(rows[300].split()[5], "x1", 1)
    path.write_text("\n".join(rows) + "\n")


def test_file_case(tmp_path, capsys):
    signal = detector(-20e-6, 0.5)
    write_record(tmp_path / "ramp.txt", signal, decisions(signal, 7e-6), code=35)
    code = ramp.main([str(tmp_path / "ramp.txt"), "--start", "100e-6", "--quiet", "80e-6,90e-6", "--vdd", "1.8"])
    out = capsys.readouterr().out
    assert code == 0 and "null_code = 35" in out and "threshold_uv = 7.125" in out and "residual_uv = 7.125" in out


def test_missing_or_garbled_file_fails(tmp_path, capsys):
    signal = detector(-20e-6, 0.5)
    write_record(tmp_path / "bad.txt", signal, decisions(signal, 7e-6), garble=True)
    arguments = ["--start", "100e-6", "--quiet", "80e-6,90e-6", "--vdd", "1.8"]
    assert ramp.main([str(tmp_path / "bad.txt")] + arguments) == 2
    assert ramp.main([str(tmp_path / "none.txt")] + arguments) == 2
    assert ramp.main([str(tmp_path / "bad.txt"), "--start", "100e-6", "--quiet", "80e-6", "--vdd", "1.8"]) == 2
    assert "residual_uv" not in capsys.readouterr().out
