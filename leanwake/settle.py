"""Start-up time of leanwake, from the supply ramp to READY with every watched output settled."""

import argparse
import sys

import numpy as np

from leanwake import wrdata


class SettleError(Exception):
    """The input can't be read."""


def read_columns(path, vectors):
    """(time, [vector arrays]) from a wrdata file of `vectors` vectors (time, value pairs)."""
    try:
        return wrdata.read(path, vectors)
    except wrdata.WrdataError as error:
        raise SettleError(str(error)) from None


def settling_time(time, signal, tolerance):
    """The time after which the signal stays within tolerance of its final value (time[0] if always)."""
    if tolerance <= 0:
        raise SettleError("a tolerance must be positive")
    outside = np.flatnonzero(np.abs(signal - signal[-1]) > tolerance)
    if outside.size == 0:
        return time[0]
    last = outside[-1]
    return time[min(last + 1, len(time) - 1)]


def ready_time(time, ready, threshold):
    """The time READY last rose above the threshold and stayed there; None if it is low at the end."""
    high = ready > threshold
    if not high[-1]:
        return None
    low = np.flatnonzero(~high)
    return time[0] if low.size == 0 else time[low[-1] + 1]


def averaged(time, signal, window):
    """The signal's mean over the window that ends at each sample (the record's start shortens the first)."""
    if window <= 0:
        return signal
    step = np.diff(time)
    if not np.allclose(step, step[0], rtol=1e-6, atol=0):
        raise SettleError("averaging needs equally spaced samples (linearize the record)")
    count = max(1, int(round(window / step[0])))
    total = np.cumsum(np.concatenate([[0.0], signal]))
    index = np.arange(1, len(signal) + 1)
    first = np.maximum(index - count, 0)
    return (total[index] - total[first]) / (index - first)


def cut(time, vectors, until):
    """The record up to `until` seconds; a record that ends before it is an error."""
    if time[-1] < until:
        raise SettleError(f"the record ends at {time[-1] * 1e6:.3f} us, before {until * 1e6:.3f} us")
    keep = time <= until
    return time[keep], [vector[keep] for vector in vectors]


def startup(time, ready, outputs, tolerances, threshold, window=0.0, bands=None):
    """{ready_us, ready_rise_us, settle_us: [...]} in microseconds from the record's start.

    ready_us is the later of READY's last rise and every output's settling time. It is the record's end
    when READY never rose, or an output still moves at the end or comes to rest outside its band.
    bands: per output, None or the half-width of the band around zero its final value must lie in."""
    bands = bands or [None] * len(outputs)
    if not len(outputs) == len(tolerances) == len(bands):
        raise SettleError(f"{len(outputs)} outputs but {len(tolerances)} tolerances and {len(bands)} bands")
    # averaging over one clock period takes out the slicer's kickback, which is not a settling error
    outputs = [averaged(time, out, window) for out in outputs]
    settle = [settling_time(time, out, tol) if band is None or abs(out[-1]) <= band else time[-1]
              for out, tol, band in zip(outputs, tolerances, bands)]
    rise = ready_time(time, ready, threshold)
    end = time[-1]
    last = [end if s >= end else s for s in settle]
    worst = max([end if rise is None else rise] + last)
    scale = 1e6
    return {"ready_us": (worst - time[0]) * scale,
            "ready_rise_us": None if rise is None else (rise - time[0]) * scale,
            "settle_us": [(s - time[0]) * scale for s in last]}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("wrdata", help="wrdata file: READY, then each watched output")
    parser.add_argument("--names", required=True, help="comma-separated names of the watched outputs")
    parser.add_argument("--tol", required=True, help="comma-separated tolerances, volts, one per output")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--window", type=float, default=0.0, help="seconds to average each output over first")
    parser.add_argument("--until", type=float, help="seconds: judge the record up to this time only")
    parser.add_argument("--idle", default="", help="NAME=BAND,...: outputs whose final value must lie within +-BAND volts")
    args = parser.parse_args(argv)
    try:
        names = [name for name in args.names.split(",") if name]
        tolerances = [float(word) for word in args.tol.split(",")]
        idle = dict(item.split("=", 1) for item in args.idle.split(",") if item)
        if set(idle) - set(names):
            raise SettleError(f"--idle names outputs that are not watched: {sorted(set(idle) - set(names))}")
        bands = [float(idle[name]) if name in idle else None for name in names]
        time, vectors = read_columns(args.wrdata, 1 + len(names))
        if args.until is not None:
            time, vectors = cut(time, vectors, args.until)
        result = startup(time, vectors[0], vectors[1:], tolerances, args.vdd / 2, args.window, bands)
    except (SettleError, ValueError) as error:
        print(f"settle error: {error}", file=sys.stderr)
        return 2
    for name, value in zip(names, result["settle_us"]):
        print(f"settle_{name}_us = {value:.3f}")
    if result["ready_rise_us"] is None:
        print("READY is low at the end of the record")
    else:
        print(f"ready_rise_us = {result['ready_rise_us']:.3f}")
    print(f"ready_us = {result['ready_us']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
