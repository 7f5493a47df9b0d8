#!/usr/bin/env python3
import argparse
import fnmatch
import os
import sys

import numpy as np

WINDOW = 200e-6  # 1024 counts at 5.12 MHz
LOW = 1.0
HIGH = 1e6
POINTS_PER_LOBE = 64
TOTAL = "onoise_spectrum"
SKIPPED = ("frequency", "inoise_spectrum", TOTAL)


# READING
def read_table(path, what):
    try:
        with open(path) as handle:
            names = handle.readline().split()
            if not names or names[0] != "frequency":
                raise ValueError("no wrdata header starting with frequency")
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: unreadable {what} ({error})") from error
    if data.shape[0] < 2:
        raise ValueError(f"{path}: {what} has fewer than two frequencies")
    if data.shape[1] != len(names):
        raise ValueError(f"{path}: {what} has {data.shape[1]} columns under {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: {what} holds a value that is not a number")
    frequency = data[:, 0]
    if frequency[0] <= 0 or not np.all(np.diff(frequency) > 0):
        raise ValueError(f"{path}: {what} frequency is not positive and increasing")
    return names, data


def low_frequency_gain(path, low):
    names, data = read_table(path, "gain")
    if len(names) != 2:
        raise ValueError(f"{path}: expected one gain column")
    if data[0, 0] > low * (1 + 1e-6):
        raise ValueError(f"{path}: gain starts at {data[0, 0]:g} Hz, above {low:g} Hz")
    gain = abs(data[0, 1])
    if gain == 0:
        raise ValueError(f"{path}: the gain is zero")
    return gain


def check_sparse_solver(path):
    try:
        with open(path) as handle:
            log = handle.read()
    except OSError as error:
        raise ValueError(f"{path}: unreadable log ({error})") from error
    if "Using SPARSE" not in log or "Using KLU" in log:
        raise ValueError(f"{path}: the log does not show the sparse solver, and KLU breaks .noise")


# GROUPING
def device_columns(names):
    """Column of each device's own total, leaving out the generators listed under it."""
    known = set(names)
    devices = {}
    for column, name in enumerate(names):
        if name in SKIPPED or not name.startswith("onoise"):
            continue
        cuts = [k for k, char in enumerate(name) if char in "._"]
        if any(name[:k] in known and name[:k] not in SKIPPED for k in cuts):
            continue
        devices[name] = column
    return devices


def instance_of(name):
    parts = name[len("onoise"):].lstrip("._").split(".")
    return parts[1] if len(parts) >= 3 else parts[-1]


def parse_blocks(specs):
    blocks = []
    for spec in specs:
        label, _, patterns = spec.partition("=")
        if not label or not patterns:
            raise ValueError(f"block '{spec}' is not NAME=PATTERN[,PATTERN]")
        blocks.append((label, patterns.split(",")))
    return blocks


def block_spectra(names, data, blocks):
    """Power spectra summed over the devices of each block, in the order given, then 'other'."""
    devices = device_columns(names)
    if not devices:
        raise ValueError("the spectrum has no device contributions")
    labels = [label for label, _ in blocks] + ["other"]
    power = {label: np.zeros(data.shape[0]) for label in labels}
    for name, column in devices.items():
        instance = instance_of(name)
        label = next((label for label, patterns in blocks
                      if any(fnmatch.fnmatchcase(instance, pattern) for pattern in patterns)), "other")
        power[label] += data[:, column] ** 2
    if not power["other"].any():
        del power["other"]
    return power


# WINDOW
def window_grid(low, high, window):
    step = 1 / (POINTS_PER_LOBE * window)
    linear = np.arange(low, high, step)
    logarithmic = np.logspace(np.log10(low), np.log10(high), 4000)
    return np.unique(np.concatenate([linear, logarithmic, [high]]))


def windowed_rms(frequency, power, window=WINDOW, low=LOW, high=HIGH):
    """rms of a one-sided power spectrum weighted by |sinc(pi f T)|^2, integrated from low to high."""
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise ValueError(f"the spectrum covers {frequency[0]:g} to {frequency[-1]:g} Hz, "
                         f"not {low:g} to {high:g} Hz")
    if np.any(power < 0):
        raise ValueError("the power spectrum is negative")
    grid = window_grid(low, high, window)
    # Log-log interpolation is exact for white and 1/f spectra between the simulator's points.
    floor = np.finfo(float).tiny
    log_power = np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(power, floor)))
    weighted = np.exp(log_power) * np.sinc(grid * window) ** 2
    return np.sqrt(np.sum((weighted[1:] + weighted[:-1]) / 2 * np.diff(grid)))


# FIGURE
def noise_figures(spectrum_path, gain_path, blocks, window=WINDOW, low=LOW, high=HIGH):
    names, data = read_table(spectrum_path, "spectrum")
    if TOTAL not in names:
        raise ValueError(f"{spectrum_path}: no {TOTAL} column")
    frequency = data[:, 0]
    total = data[:, names.index(TOTAL)] ** 2
    power = block_spectra(names, data, blocks)
    mismatch = np.abs(sum(power.values()) / np.maximum(total, np.finfo(float).tiny) - 1)
    if np.max(mismatch) > 1e-2:
        raise ValueError(f"{spectrum_path}: the device contributions do not add up to {TOTAL}")
    gain = low_frequency_gain(gain_path, low)
    figures = {"irn_pa": windowed_rms(frequency, total, window, low, high) / gain * 1e12}
    for label, block_power in power.items():
        figures[f"share_{label}_pa"] = windowed_rms(frequency, block_power, window, low, high) / gain * 1e12
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("spectrum", help="wrdata of the .noise spectrum plot, every vector")
    parser.add_argument("--gain", required=True, help="wrdata of the gain from the cell current")
    parser.add_argument("--log", help="ngspice log that must show the sparse solver")
    parser.add_argument("--window", type=float, default=WINDOW, help="integration window in s")
    parser.add_argument("--low", type=float, default=LOW, help="lowest frequency in Hz")
    parser.add_argument("--high", type=float, default=HIGH, help="highest frequency in Hz")
    parser.add_argument("--block", action="append", default=[], metavar="NAME=PATTERN[,PATTERN]",
                        help="instances whose devices make one share; the first match wins")
    args = parser.parse_args(argv)

    paths = [args.spectrum, args.gain, args.log]
    if "SIGNOFF_DIR" in os.environ:
        paths = [path if path is None or os.path.isabs(path) else os.path.join(os.environ["SIGNOFF_DIR"], path)
                 for path in paths]
    spectrum, gain, log = paths

    try:
        if log is not None:
            check_sparse_solver(log)
        figures = noise_figures(spectrum, gain, parse_blocks(args.block), args.window, args.low, args.high)
    except ValueError as error:
        print(f"noise_window: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
