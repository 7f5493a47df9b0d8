#!/usr/bin/env python3
"""Mirror transfer linearity and headroom from the mirror bench's DC sweep."""
import os
import sys

import numpy as np

FULL_SCALE = 2e-6  # cell current at full scale on the 2 uA range
COLUMNS = ("isweep", "iout", "m1_vds", "mirror_vds", "cascode_vds")


def load(path):
    data = np.genfromtxt(path, names=True)
    if data.dtype.names is None or any(name not in data.dtype.names for name in COLUMNS):
        raise ValueError(f"{path}: expected columns {', '.join(COLUMNS)}")
    if data.size < 5 or not all(np.all(np.isfinite(data[name])) for name in COLUMNS):
        raise ValueError(f"{path}: too few points or non-numeric values")
    return data


def inl_percent(cell_current, output_current, full_scale=FULL_SCALE):
    """Largest distance from the best-fit line, referred to the input, in percent of full scale."""
    slope, offset = np.polyfit(cell_current, output_current, 1)
    if slope == 0:
        raise ValueError("mirror transfer has zero slope")
    residual = output_current - (slope * cell_current + offset)
    return 100 * np.max(np.abs(residual)) / abs(slope) / full_scale


def headroom_mv(cell_current, voltage):
    """Smaller of the two values at the full-scale extremes, in mV."""
    ends = [np.argmin(cell_current), np.argmax(cell_current)]
    return 1000 * min(voltage[index] for index in ends)


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "mirror_sweep.txt")
    data = load(path)
    print(f"inl_pct = {inl_percent(data['isweep'], data['iout']):.5f}")
    print(f"m1_vds_mv = {headroom_mv(data['isweep'], data['m1_vds']):.1f}")
    print(f"mirror_vds_mv = {headroom_mv(data['isweep'], data['mirror_vds']):.1f}")
    print(f"cascode_vds_mv = {headroom_mv(data['isweep'], data['cascode_vds']):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
