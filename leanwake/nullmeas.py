"""Null-error measurement of leanwake's null bench (benches/null.sp).

The bench's test source adds a known detector-referred voltage in three triangles after READY (times
in microseconds since READY): T1 at MARGIN 0 gives the threshold at NULL, T2 at MARGIN 4 the threshold
four codes up, T3 at MARGIN 0 the threshold 500 us later. A threshold is the mean of the test voltage
at DOUT's rise and at its next fall inside the triangle's window; the chain's lag shifts the two the
same way in opposite directions, so it cancels. Figures, in uV at the detector output:

    residual_uv   |threshold at NULL|                                (row R5)
    lsb_uv        (threshold at NULL + 4 - threshold at NULL) / 4    (the code's step)
    untrimmed_uv  |threshold at NULL + (18 - NULL) * lsb_uv|         (at the zero-imbalance code)
    drift_uv      threshold at T3 - threshold at T1
    null_code     the NULL pins at the end; cal_fail the CAL_FAIL pin (0 or 1)

A triangle in which DOUT does not both rise and fall leaves its threshold unknown: the figures that
rest on it are not printed, and a line says why (the row then fails as unmeasured). A missing or
garbled file is an error (exit status 2).
"""

import argparse
import sys
from pathlib import Path

import numpy as np

WINDOWS = {"t1": (4.0, 44.0), "t2": (54.0, 99.0), "t3": (502.0, 542.0)}
MARGIN_STEP = 4
ZERO_IMBALANCE = 18
COLUMNS = ["dout", "ready", "tap_uv", "n5", "n4", "n3", "n2", "n1", "n0", "cal_fail"]


class NullError(Exception):
    """The record can't be read."""


def read(path):
    """{column: array} with 'time', from a wrdata file of the bench's ten vectors."""
    path = Path(path)
    if not path.is_file():
        raise NullError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise NullError(f"{path}:{number}: not a row of numbers") from None
        if len(values) != 2 * len(COLUMNS):
            raise NullError(f"{path}:{number}: {len(values)} columns, expected {2 * len(COLUMNS)}")
        rows.append(values)
    if len(rows) < 2:
        raise NullError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise NullError(f"{path}: a value is not finite, or time does not increase")
    found = {"time": data[:, 0]}
    found.update({name: data[:, 2 * k + 1] for k, name in enumerate(COLUMNS)})
    return found


def ready_rise(time, ready, threshold):
    """The time READY first rose; None if it never did."""
    high = ready > threshold
    rises = np.flatnonzero(~high[:-1] & high[1:]) + 1
    return None if rises.size == 0 else time[rises[0]]


def threshold_in(time, dout, tap, start, stop, level):
    """Mean test voltage at DOUT's first rise in [start, stop) and its next fall; None if either is missing."""
    inside = (time >= start) & (time < stop)
    index = np.flatnonzero(inside)
    if index.size < 2:
        return None
    high = dout[index] > level
    rises = np.flatnonzero(~high[:-1] & high[1:]) + 1
    if rises.size == 0:
        return None
    falls = np.flatnonzero(high[rises[0]:-1] & ~high[rises[0] + 1:]) + rises[0] + 1
    if falls.size == 0:
        return None
    return 0.5 * (tap[index[rises[0]]] + tap[index[falls[0]]])


def measure(record, vdd):
    """{figure: value} and a list of lines saying what could not be measured."""
    level = vdd / 2
    time = record["time"]
    start = ready_rise(time, record["ready"], level)
    if start is None:
        return {}, ["READY never rose: no threshold was measured"]
    found, missing = {}, []
    bits = [record[f"n{k}"][-1] > level for k in range(5, -1, -1)]
    null = sum(bit << (5 - k) for k, bit in enumerate(bits))
    found["null_code"] = null
    found["cal_fail"] = int(record["cal_fail"][-1] > level)
    thresholds = {}
    for name, (lo, hi) in WINDOWS.items():
        value = threshold_in(time, record["dout"], record["tap_uv"], start + lo * 1e-6, start + hi * 1e-6, level)
        if value is None:
            missing.append(f"triangle {name}: DOUT did not both rise and fall, so its threshold lies outside it")
        thresholds[name] = value
    if thresholds["t1"] is not None:
        found["residual_uv"] = abs(thresholds["t1"])
        if thresholds["t2"] is not None:
            lsb = (thresholds["t2"] - thresholds["t1"]) / MARGIN_STEP
            found["lsb_uv"] = lsb
            found["untrimmed_uv"] = abs(thresholds["t1"] + (ZERO_IMBALANCE - null) * lsb)
        if thresholds["t3"] is not None:
            found["drift_uv"] = thresholds["t3"] - thresholds["t1"]
    return found, missing


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("wrdata")
    parser.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args(argv)
    try:
        found, missing = measure(read(args.wrdata), args.vdd)
    except NullError as error:
        print(f"null error: {error}", file=sys.stderr)
        return 2
    for line in missing:
        print(line)
    for name in ("null_code", "cal_fail", "residual_uv", "lsb_uv", "untrimmed_uv", "drift_uv"):
        if name in found:
            print(f"{name} = {found[name]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
