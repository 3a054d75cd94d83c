"""Short tests of the null measurement (leanwake/nullmeas.py) on records made to the bench's own test
waveform: known thresholds of either sign, a lag that must cancel, a threshold outside a triangle, and a
missing or garbled file."""
import numpy as np
import pytest

from leanwake import nullmeas

POINTS = [(-1, 0), (0, 0), (0.001, -12), (4, -12), (24, 12), (44, -12), (48, -12), (49, -4), (54, -4),
          (76.5, 50), (99, -4), (100, 0), (498, 0), (498.001, -12), (502, -12), (522, 12), (542, -12), (600, -12)]


def record(residual, lsb, null, drift=0.0, lag_us=1.6, t_ready=100e-6):
    time = np.arange(0, t_ready + 560e-6, 0.25e-6)
    since = (time - t_ready) * 1e6
    xs, ys = zip(*POINTS)
    tap = np.interp(since, xs, ys)
    tap[since < 0] = 0.0
    seen = np.interp((time - lag_us * 1e-6 - t_ready) * 1e6, xs, ys)   # what the slicer sees, late
    margin = np.where((since >= 50) & (since < 498), 4, 0)
    threshold = residual + margin * lsb + np.where(since > 300, drift, 0.0)
    dout = np.where(since > 0, (seen > threshold) * 1.8, 0.0)
    # DOUT changes only on the 1.25 us clock.
    clock = np.floor(time / 1.25e-6)
    for k in range(1, len(dout)):
        if clock[k] == clock[k - 1]:
            dout[k] = dout[k - 1]
    bits = [(null >> b) & 1 for b in range(5, -1, -1)]
    rec = {"time": time, "dout": dout, "ready": np.where(since >= 0, 1.8, 0.0), "tap_uv": tap,
           "cal_fail": np.zeros_like(time)}
    rec.update({f"n{5 - k}": np.full_like(time, 1.8 * bit) for k, bit in enumerate(bits)})
    return rec


@pytest.mark.parametrize("residual", [3.0, -3.0, 7.5, -7.5])
def test_known_residual_of_either_sign(residual):
    found, missing = nullmeas.measure(record(residual, 5.0, 20), 1.8)
    assert not missing
    assert found["residual_uv"] == pytest.approx(abs(residual), abs=1.0)
    assert found["lsb_uv"] == pytest.approx(5.0, abs=0.5)
    assert found["null_code"] == 20


def test_untrimmed_uses_the_step_and_the_null_code():
    found, _ = nullmeas.measure(record(2.0, 5.0, 10), 1.8)
    # At code 18, 8 codes above NULL: 2 + 8 * 5 = 42 uV.
    assert found["untrimmed_uv"] == pytest.approx(42.0, abs=5.0)
    found, _ = nullmeas.measure(record(2.0, 5.0, 26), 1.8)
    assert found["untrimmed_uv"] == pytest.approx(38.0, abs=5.0)   # |2 - 8 * 5|


def test_lag_cancels():
    quick, _ = nullmeas.measure(record(4.0, 5.0, 20, lag_us=0.2), 1.8)
    slow, _ = nullmeas.measure(record(4.0, 5.0, 20, lag_us=4.0), 1.8)
    assert quick["residual_uv"] == pytest.approx(slow["residual_uv"], abs=1.0)


def test_drift_sign():
    up, _ = nullmeas.measure(record(1.0, 5.0, 20, drift=3.0), 1.8)
    down, _ = nullmeas.measure(record(1.0, 5.0, 20, drift=-3.0), 1.8)
    assert up["drift_uv"] == pytest.approx(3.0, abs=1.0) and down["drift_uv"] == pytest.approx(-3.0, abs=1.0)


def test_threshold_outside_the_triangle_is_not_a_figure():
    found, missing = nullmeas.measure(record(20.0, 5.0, 20), 1.8)
    assert "residual_uv" not in found and any("t1" in line for line in missing)


def test_ready_never_rose():
    rec = record(1.0, 5.0, 20)
    rec["ready"][:] = 0.0
    found, missing = nullmeas.measure(rec, 1.8)
    assert not found and missing


def test_missing_and_garbled_files(tmp_path, capsys):
    assert nullmeas.main([str(tmp_path / "none.txt"), "--vdd", "1.8"]) == 2
    (tmp_path / "bad.txt").write_text("0 0 0 0\n1 x 1 0\n")
    assert nullmeas.main([str(tmp_path / "bad.txt"), "--vdd", "1.8"]) == 2
    assert "residual_uv" not in capsys.readouterr().out
