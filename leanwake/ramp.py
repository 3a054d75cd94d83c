"""The slicer's threshold referred to the detector output, read off a slow ramp: the detector's differential
output at DOUT's first 1 on the ramp, less its quiet level."""

import argparse
import sys

import numpy as np

from leanwake import wrdata


class RampError(Exception):
    """The record can't be read, or the ramp did not cross the threshold inside it."""


def threshold(time, ready, dout, detector, start, quiet, vdd):
    """(threshold in volts, index of DOUT's first 1 from `start` on).

    quiet is the window (first, last) whose mean detector output is the quiet level. READY must stay high
    from the window's start to the first 1, and DOUT low up to `start`, so that the first 1 is the ramp's
    crossing and not a gated or earlier decision."""
    first, last = quiet
    if not time[0] <= first < last <= start:
        raise RampError("the quiet window must lie inside the record and end by the ramp's start")
    half = vdd / 2
    window = (time >= first) & (time <= last)
    if not np.any(window):
        raise RampError("no sample lies in the quiet window")
    ones = np.flatnonzero((time >= start) & (dout > half))
    if ones.size == 0:
        raise RampError("DOUT gave no 1 on the ramp: the threshold lies above the ramp's end")
    crossing = ones[0]
    watched = (time >= first) & (np.arange(len(time)) <= crossing)
    if np.any(ready[watched] <= half):
        raise RampError("READY was low between the quiet window and the first 1")
    if np.any(dout[(time >= first) & (time < start)] > half):
        raise RampError("DOUT gave a 1 before the ramp started: the threshold lies below the ramp's start")
    return detector[crossing] - np.mean(detector[window]), crossing


def null_code(bits, index, vdd):
    """The code on the NULL pins (MSB first) at sample `index`."""
    code = 0
    for bit in bits:
        code = 2 * code + int(bit[index] > vdd / 2)
    return code


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("wrdata", help="wrdata file: READY, DOUT, the detector's differential output, NULL5 to NULL0")
    parser.add_argument("--start", type=float, required=True, help="seconds: the ramp's start")
    parser.add_argument("--quiet", required=True, help="FIRST,LAST seconds: the window of the quiet level")
    parser.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args(argv)
    try:
        bounds = [float(word) for word in args.quiet.split(",")]
        if len(bounds) != 2:
            raise RampError("--quiet takes two times")
        try:
            time, vectors = wrdata.read(args.wrdata, 9)
        except wrdata.WrdataError as error:
            raise RampError(str(error)) from None
        ready, dout, detector = vectors[:3]
        value, crossing = threshold(time, ready, dout, detector, args.start, tuple(bounds), args.vdd)
    except (RampError, ValueError) as error:
        print(f"ramp error: {error}", file=sys.stderr)
        return 2
    print(f"null_code = {null_code(vectors[3:], crossing, args.vdd)}")
    print(f"threshold_uv = {value * 1e6:.3f}")
    print(f"residual_uv = {abs(value) * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
