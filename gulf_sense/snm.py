import os
import sys
from pathlib import Path

import numpy as np

from gulf_sense import raw


class SnmError(Exception):
    pass


def lobes(sweep, left, right, points=4001):
    """Sides (V) of the largest squares in the two lobes of a butterfly.

    The first curve is (sweep, left); the second is mirrored, (right, sweep). In rotated
    coordinates u = x - y, v = x + y a square between the curves has its diagonal at constant u,
    so its side is half the gap in v. A lobe that reaches the end of the sweep still open is not
    bounded by a stable point and counts as zero.
    """
    sweep, left, right = (np.asarray(values, dtype=float) for values in (sweep, left, right))
    if not (sweep.shape == left.shape == right.shape) or sweep.size < 10:
        raise SnmError("butterfly needs three curves of equal length, ten points or more")
    if not all(np.all(np.isfinite(values)) for values in (sweep, left, right)):
        raise SnmError("butterfly has non-finite values")
    if np.any(np.diff(sweep) <= 0):
        raise SnmError("butterfly sweep must rise")

    u_first, v_first = sweep - left, sweep + left
    u_second, v_second = right - sweep, right + sweep
    first, second = np.argsort(u_first), np.argsort(u_second)
    low = max(u_first.min(), u_second.min())
    high = min(u_first.max(), u_second.max())
    if high <= low:
        raise SnmError("butterfly curves do not overlap")
    grid = np.linspace(low, high, points)
    gap = (np.interp(grid, u_first[first], v_first[first])
           - np.interp(grid, u_second[second], v_second[second])) / 2

    # SIGNED SEGMENTS
    tolerance = 2e-3 * (sweep[-1] - sweep[0])
    sign = np.where(gap > tolerance, 1, np.where(gap < -tolerance, -1, 0))
    best = {1: 0.0, -1: 0.0}
    start = 0
    while start < points:
        end = start
        while end + 1 < points and sign[end + 1] == sign[start]:
            end += 1
        closed = start > 0 and end < points - 1
        if sign[start] and closed:
            best[sign[start]] = max(best[sign[start]], np.abs(gap[start:end + 1]).max())
        start = end + 1
    return best[1], best[-1]


def read_snm(sweep, left, right):
    """The smaller lobe's square, in V. Zero means the cell has lost one state."""
    return min(lobes(sweep, left, right))


def from_raw(path):
    plot = raw.read_last(path)
    return read_snm(plot["v(in)"], plot["v(left)"], plot["v(right)"])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv != ["post"]:
        print("usage: python3 -m gulf_sense.snm post", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        margin = from_raw(Path(folder) / "snm.raw")
    except (raw.RawError, SnmError) as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1
    print(f"read_snm_mv = {margin * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
