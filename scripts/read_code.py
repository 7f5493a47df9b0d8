#!/usr/bin/env python3
"""First conversion code from a wrdata table of code_valid and the eleven code bits (MSB first).

The table is either time/value pairs for every vector or, with wr_singlescale, one time column.
"""
import argparse
import os
import sys

import numpy as np

BITS = 11


def read_table(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: unreadable table ({error})") from error
    if data.shape[0] < 2:
        raise ValueError(f"{path}: fewer than two rows")
    if data.shape[1] == 2 * (BITS + 1):
        return data[:, 0], data[:, 1], data[:, 3::2]
    if data.shape[1] == BITS + 2:
        return data[:, 0], data[:, 1], data[:, 2:]
    raise ValueError(f"{path}: expected code_valid and {BITS} code bits, as pairs or on one time scale")


def first_code(time, valid, bits, vdd, settle=20e-9):
    """Two's complement code sampled settle after code_valid first rises."""
    threshold = vdd / 2
    high = valid > threshold
    rises = np.nonzero(~high[:-1] & high[1:])[0]
    if rises.size == 0:
        raise ValueError("code_valid never rises")
    at = time[rises[0] + 1] + settle
    if at > time[-1]:
        raise ValueError("the record ends before the code settles")
    index = np.searchsorted(time, at)
    levels = bits[index]
    if np.any(np.abs(levels - threshold) < 0.25 * vdd):
        raise ValueError("a code bit is between levels when it is read")
    word = 0
    for level in levels:
        word = (word << 1) | int(level > threshold)
    if word >= 1 << (BITS - 1):
        word -= 1 << BITS
    return word, time[rises[0] + 1]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("table")
    parser.add_argument("--expect", type=int, required=True)
    parser.add_argument("--vdd", type=float, default=None)
    args = parser.parse_args(argv)
    vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        print("read_code: no supply voltage", file=sys.stderr)
        return 1
    table = args.table
    if "SIGNOFF_DIR" in os.environ and not os.path.isabs(table):
        table = os.path.join(os.environ["SIGNOFF_DIR"], table)
    try:
        code, when = first_code(*read_table(table), vdd)
    except ValueError as error:
        print(f"read_code: {error}", file=sys.stderr)
        return 1
    print(f"code = {code}")
    print(f"code_time_us = {when * 1e6:.4g}")
    print(f"code_error = {abs(code - args.expect)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
