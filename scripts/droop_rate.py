#!/usr/bin/env python3
"""Droop rate of the held setpoint, the slope of a line fitted to a wrdata record of V(vhold) - V(WE)."""
import argparse
import os
import sys

import numpy as np


def read_record(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: unreadable record ({error})") from error
    if data.shape[1] != 2 or data.shape[0] < 10:
        raise ValueError(f"{path}: expected one time and value pair per line")
    time, value = data[:, 0], data[:, 1]
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: record holds a value that is not a number")
    if not np.all(np.diff(time) > 0):
        raise ValueError(f"{path}: time is not increasing")
    return time, value


def droop_rate(time, value, start, span):
    """Magnitude of the fitted slope in V/s over [start, start + span]."""
    window = (time >= start) & (time <= start + span)
    if np.count_nonzero(window) < 10:
        raise ValueError("fewer than 10 points in the fit window")
    if time[window][-1] - time[window][0] < 0.9 * span:
        raise ValueError("the record does not cover the fit window")
    slope, _ = np.polyfit(time[window], value[window], 1)
    return abs(slope)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("record")
    parser.add_argument("--start", type=float, default=1e-3, help="fit start in s")
    parser.add_argument("--span", type=float, default=50e-3, help="fit length in s")
    parser.add_argument("--name", default="rate_mv_s")
    args = parser.parse_args(argv)
    if "SIGNOFF_DIR" in os.environ and not os.path.isabs(args.record):
        args.record = os.path.join(os.environ["SIGNOFF_DIR"], args.record)
    try:
        time, value = read_record(args.record)
        rate = droop_rate(time, value, args.start, args.span)
    except ValueError as error:
        print(f"droop_rate: {error}", file=sys.stderr)
        return 1
    print(f"{args.name} = {rate * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
