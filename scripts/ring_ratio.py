#!/usr/bin/env python3
import argparse
import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from scripts.droop_rate import read_record                               # noqa: E402


def ring_ratio(time, value, kick, floor=0.01, resolution=1e-6, decayed=0.05):
    """Ratio of the largest excursion of opposite sign after the first extremum to that extremum.

    Both are taken from the mean level over the second half of the time before the kick. An
    opposite excursion under floor times the first extremum counts as none. Returns the ratio
    and the peaks (time, signed swing) of the lobes from the first extremum on.
    """
    if not time[0] < kick < time[-1]:
        raise ValueError("the kick lies outside the record")

    # LEVEL BEFORE THE KICK
    before = (time < kick) & (time >= 0.5 * (time[0] + kick))
    if np.count_nonzero(before) < 3:
        raise ValueError("too few points before the kick")
    level = value[before].mean()
    drift = np.ptp(value[before])

    # FIRST EXTREMUM
    after = time >= kick
    t, swing = time[after], value[after] - level
    visible = np.nonzero(np.abs(swing) > max(resolution, 2 * drift))[0]
    if visible.size == 0:
        raise ValueError("no kick visible")
    start = visible[0]
    sign = np.sign(swing[start])
    back = np.nonzero(sign * swing[start:] < 0)[0]
    end = start + back[0] if back.size else len(swing)
    first_index = start + int(np.argmax(sign * swing[start:end]))
    first = sign * swing[first_index]
    if drift > decayed * first:
        raise ValueError(f"the node moves by {drift:.3g} before the kick, against {first:.3g} after it")

    # LARGEST OPPOSITE EXCURSION
    opposite = np.max(-sign * swing[first_index:])
    ratio = opposite / first if opposite > floor * first else 0.0

    # A growing ring is reported as it stands, and anything else must have died down.
    if ratio <= 1:
        tail = t >= t[-1] - 0.1 * (t[-1] - kick)
        if np.max(np.abs(swing[tail])) > decayed * first:
            raise ValueError("the response has not decayed by the end of the record")
    return ratio, lobes(t[first_index:], swing[first_index:], floor * first)


def lobes(time, swing, floor):
    """Peak of each stretch between crossings of the level, those under floor left out."""
    crossings = np.nonzero(np.diff(np.sign(swing)) != 0)[0] + 1
    peaks = []
    for part in np.split(np.arange(len(swing)), crossings):
        peak = part[np.argmax(np.abs(swing[part]))]
        if abs(swing[peak]) > floor:
            peaks.append((time[peak], swing[peak]))
    return peaks


def damping(ratio):
    """Damping ratio of a second-order loop whose swing back is ratio."""
    logarithm = math.log(ratio)
    return -logarithm / math.sqrt(math.pi**2 + logarithm**2)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("table")
    parser.add_argument("--kick", type=float, required=True, help="start of the kick (s)")
    parser.add_argument("--name", default="ring_ratio")
    args = parser.parse_args(argv)
    if "SIGNOFF_DIR" in os.environ and not os.path.isabs(args.table):
        args.table = os.path.join(os.environ["SIGNOFF_DIR"], args.table)
    try:
        time, value = read_record(args.table)
        ratio, peaks = ring_ratio(time, value, args.kick)
    except ValueError as error:
        print(f"ring_ratio: {error}", file=sys.stderr)
        return 1

    # The kick's own swing is left out of the damping, which the next two lobes give.
    if ratio > 0 and len(peaks) >= 3:
        (early_time, early_swing), (late_time, late_swing) = peaks[1:3]
        print(f"ring: damping ratio {damping(abs(late_swing / early_swing)):.3f},"
              f" period {2 * (late_time - early_time) * 1e9:.0f} ns")
    print(f"{args.name} = {ratio:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
