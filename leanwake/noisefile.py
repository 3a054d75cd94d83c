"""Seeded white Gaussian noise as a filesource table (time, value), unit rms, for transients that need
noise that repeats from run to run (ngspice's trnoise can't be seeded)."""

import argparse
import sys

import numpy as np


def samples(count, seed):
    return np.random.default_rng(seed).standard_normal(count)


def write(path, step, duration, seed):
    count = int(round(duration / step)) + 1
    values = samples(count, seed)
    with open(path, "w") as out:
        for index, value in enumerate(values):
            out.write(f"{index * step:.6e} {value:.6f}\n")
    return count


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("path")
    parser.add_argument("--step", type=float, required=True, help="sample spacing in s")
    parser.add_argument("--duration", type=float, required=True, help="length in s")
    parser.add_argument("--seed", type=int, required=True)
    args = parser.parse_args(argv)
    if args.step <= 0 or args.duration <= args.step:
        parser.error("the duration must hold more than one positive step")
    write(args.path, args.step, args.duration, args.seed)
    return 0


if __name__ == "__main__":
    sys.exit(main())
