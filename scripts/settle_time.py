#!/usr/bin/env python3
"""Bias start-up time from a wrdata table: supply first, then one column per bias current."""
import argparse
import os
import sys

import numpy as np


def read_table(path):
    """wrdata writes time and value pairs; keep the first time column and every value column."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: unreadable table ({error})") from error
    if data.shape[0] < 10 or data.shape[1] < 4 or data.shape[1] % 2:
        raise ValueError(f"{path}: expected time/value pairs for the supply and at least one current")
    time = data[:, 0]
    values = data[:, 1::2]
    if not np.all(np.diff(time) >= 0):
        raise ValueError(f"{path}: time is not monotonic")
    return time, values[:, 0], values[:, 1:]


def settle_time(time, supply, currents, vdd, band=0.05, final_span=0.05):
    """Time from the supply's 90% crossing until every current stays within band of its final value.

    The final value is the mean over the last final_span of the record.
    """
    above = np.nonzero(supply >= 0.9 * vdd)[0]
    if above.size == 0:
        raise ValueError("the supply never reaches 90%")
    t90 = time[above[0]]
    tail = time >= time[-1] - final_span * (time[-1] - time[0])
    worst = 0.0
    for column in currents.T:
        final = column[tail].mean()
        if final == 0:
            raise ValueError("a bias current settles at zero")
        outside = np.nonzero(np.abs(column - final) > band * abs(final))[0]
        if outside.size == 0:
            continue
        last = outside[-1]
        if last + 1 >= len(time):
            raise ValueError("a bias current is still outside its band at the end of the record")
        worst = max(worst, time[last + 1] - t90)
    return max(worst, 0.0)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("table")
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--name", default="settle_us")
    args = parser.parse_args(argv)
    if args.vdd is None:
        if "SIGNOFF_VDD" not in os.environ:
            print("settle_time: no --vdd and no SIGNOFF_VDD", file=sys.stderr)
            return 1
        args.vdd = float(os.environ["SIGNOFF_VDD"])
    if "SIGNOFF_DIR" in os.environ and not os.path.isabs(args.table):
        args.table = os.path.join(os.environ["SIGNOFF_DIR"], args.table)
    try:
        time, supply, currents = read_table(args.table)
        value = settle_time(time, supply, currents, args.vdd)
    except ValueError as error:
        print(f"settle_time: {error}", file=sys.stderr)
        return 1
    print(f"{args.name} = {value * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
