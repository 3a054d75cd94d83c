"""Short tests of the wrdata reader (leanwake/wrdata.py): a known record, and each kind of garbled input."""
import numpy as np
import pytest

from leanwake import wrdata


def write(tmp_path, text):
    path = tmp_path / "w.txt"
    path.write_text(text)
    return path


def test_known_record(tmp_path):
    time, (a, b) = wrdata.read(write(tmp_path, "0 1 0 5\n1e-6 2 1e-6 6\n2e-6 3 2e-6 7\n"), 2)
    assert np.allclose(time, [0, 1e-6, 2e-6]) and np.allclose(a, [1, 2, 3]) and np.allclose(b, [5, 6, 7])


@pytest.mark.parametrize("text", [
    "",                                   # empty
    "0 1 0 5\n",                          # one row
    "0 1 0 5\n1e-6 2 2e-6 6\n",           # vectors on different time points
    "0 1 0 5\n1e-6 2 1e-6\n",             # a short row
    "0 1 0 5\n1e-6 x 1e-6 6\n",           # a word
    "0 1 0 5\n0 2 0 6\n",                 # time does not increase
    "0 1 0 5\n1e-6 nan 1e-6 6\n",         # not finite
])
def test_garbled_records_fail(tmp_path, text):
    with pytest.raises(wrdata.WrdataError):
        wrdata.read(write(tmp_path, text), 2)


def test_missing_file_fails(tmp_path):
    with pytest.raises(wrdata.WrdataError):
        wrdata.read(tmp_path / "none.txt", 2)
