import numpy as np
import pytest

from leanwake import noisefile


def test_unit_rms_and_white(tmp_path):
    path = tmp_path / "n.txt"
    count = noisefile.write(path, 0.1e-6, 2000e-6, 7)
    table = np.loadtxt(path)
    assert len(table) == count == 20001
    assert table[1, 0] - table[0, 0] == pytest.approx(0.1e-6)
    assert np.sqrt(np.mean(table[:, 1] ** 2)) == pytest.approx(1.0, abs=0.02)
    # neighbours uncorrelated, so a filter sees white noise
    assert abs(np.corrcoef(table[:-1, 1], table[1:, 1])[0, 1]) < 0.03


def test_same_seed_same_table_other_seed_other(tmp_path):
    for name, seed in (("a", 3), ("b", 3), ("c", 4)):
        noisefile.write(tmp_path / name, 1e-6, 100e-6, seed)
    a, b, c = ((tmp_path / name).read_text() for name in "abc")
    assert a == b and a != c


def test_bad_arguments_fail(tmp_path):
    with pytest.raises(SystemExit):
        noisefile.main([str(tmp_path / "n.txt"), "--step", "0", "--duration", "1e-3", "--seed", "1"])
    with pytest.raises(SystemExit):
        noisefile.main([str(tmp_path / "n.txt"), "--step", "1e-6", "--duration", "1e-3"])
