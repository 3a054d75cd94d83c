"""Reading ngspice `wrdata` files: each vector is written as a (time, value) pair of columns."""

from pathlib import Path

import numpy as np


class WrdataError(Exception):
    """The file is missing or garbled."""


def read(path, vectors):
    """(time, [one array per vector]) from a wrdata file of `vectors` vectors on one time base.

    Missing, empty, non-numeric, ragged, non-finite or non-increasing records are errors, as are
    vectors written on different time points."""
    path = Path(path)
    if not path.is_file():
        raise WrdataError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise WrdataError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if len(values) != 2 * vectors:
            raise WrdataError(f"{path}:{number}: {len(values)} columns, expected {2 * vectors}")
        rows.append(values)
    if len(rows) < 2:
        raise WrdataError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WrdataError(f"{path}: a value is not finite")
    time = data[:, 0]
    if any(not np.array_equal(time, data[:, 2 * k]) for k in range(1, vectors)):
        raise WrdataError(f"{path}: the vectors have different time points")
    if np.any(np.diff(time) <= 0):
        raise WrdataError(f"{path}: time does not increase")
    return time, [data[:, 2 * k + 1] for k in range(vectors)]
