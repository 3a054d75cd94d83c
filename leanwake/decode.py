"""Manchester decoder for leanwake's DOUT, aligned on its first rise after the burst starts."""

import argparse
import sys

import numpy as np

from leanwake import wrdata


class DecodeError(Exception):
    """The input is missing or garbled."""


def read_wrdata(path):
    """(time, dout, ready) arrays from an ngspice wrdata file of two vectors."""
    try:
        time, (dout, ready) = wrdata.read(path, 2)
    except wrdata.WrdataError as error:
        raise DecodeError(str(error)) from None
    return time, dout, ready


def manchester_chips(bits):
    """The chip sequence of a bit string: 1 -> 10, 0 -> 01."""
    if not bits or set(bits) - {"0", "1"}:
        raise DecodeError(f"pattern {bits!r} is not a string of 0 and 1")
    return [chip for bit in bits for chip in ((1, 0) if bit == "1" else (0, 1))]


def level_at(time, signal, when):
    """The signal's value at a time, as the last sample at or before it."""
    index = np.searchsorted(time, when, side="right") - 1
    if index < 0 or when > time[-1]:
        raise DecodeError(f"t = {when:.4g} s lies outside the record ({time[0]:.4g} to {time[-1]:.4g} s)")
    return signal[index]


def decode(time, dout, ready, burst_start, chip, pattern, threshold, until=None):
    """{bit_errors, idle_ones, decoded, aligned_at}; aligned_at is None where DOUT never rose.

    Only a rise before `until` (the next burst's start) can align the pattern."""
    if chip <= 0:
        raise DecodeError("the chip time must be positive")
    high = dout > threshold
    listening = (ready > threshold) & (time < burst_start)
    # false wake-ups
    idle_ones = int(np.count_nonzero(high & listening))
    rising = np.flatnonzero(~high[:-1] & high[1:]) + 1
    rising = rising[time[rising] >= burst_start]
    if until is not None:
        rising = rising[time[rising] < until]
    if rising.size == 0:
        return {"bit_errors": len(pattern), "idle_ones": idle_ones, "decoded": "", "aligned_at": None}
    start = time[rising[0]]
    decoded = []
    for k in range(len(pattern)):
        first = level_at(time, dout, start + (2 * k + 0.5) * chip) > threshold
        second = level_at(time, dout, start + (2 * k + 1.5) * chip) > threshold
        # equal chips make an undecodable bit
        decoded.append("x" if first == second else ("1" if first else "0"))
    errors = sum(got != sent for got, sent in zip(decoded, pattern))
    return {"bit_errors": errors, "idle_ones": idle_ones, "decoded": "".join(decoded), "aligned_at": start}


def decode_bursts(time, dout, ready, burst_starts, chip, pattern, threshold):
    """One decode() result for each burst, in time order; idle ones count before the first burst only."""
    starts = sorted(burst_starts)
    if not starts:
        raise DecodeError("no burst start given")
    if any(later - earlier < 2 * len(pattern) * chip for earlier, later in zip(starts, starts[1:])):
        raise DecodeError("two bursts overlap: their starts are closer than one pattern")
    results = []
    for index, start in enumerate(starts):
        until = starts[index + 1] if index + 1 < len(starts) else None
        result = decode(time, dout, ready, start, chip, pattern, threshold, until)
        if index:
            result["idle_ones"] = 0
        result["burst_start"] = start
        results.append(result)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("wrdata", help="ngspice wrdata file: time, v(dout), time, v(ready)")
    parser.add_argument("--burst-start", type=float, required=True, action="append",
                        help="seconds; repeat it for several bursts of the same pattern")
    parser.add_argument("--chip", type=float, default=10e-6, help="chip time in seconds (fast mode: 10 us)")
    parser.add_argument("--pattern", default="1001")
    parser.add_argument("--vdd", type=float, required=True, help="the digital supply; the threshold is half of it")
    args = parser.parse_args(argv)
    try:
        manchester_chips(args.pattern)
        time, dout, ready = read_wrdata(args.wrdata)
        results = decode_bursts(time, dout, ready, args.burst_start, args.chip, args.pattern, args.vdd / 2)
    except DecodeError as error:
        print(f"decode error: {error}", file=sys.stderr)
        return 2
    # one bit_errors line a burst, each judged
    for result in results:
        if len(results) > 1:
            print(f"burst at {result['burst_start'] * 1e6:.3f} us")
        print(f"bits sent: {args.pattern}; bits decoded: {result['decoded'] or 'none'}")
        if result["aligned_at"] is None:
            print("DOUT never rose after the burst started")
        else:
            print(f"aligned on DOUT rising at {result['aligned_at'] * 1e6:.3f} us")
        print(f"bit_errors = {result['bit_errors']}")
    print(f"idle_ones = {results[0]['idle_ones']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
