import argparse
import os
import sys
from pathlib import Path

import numpy as np

from gulf_sense import raw
from gulf_sense.macro import crossings, value_at

RAW_NAME = "column.raw"

# Each read: its wordline, the level Q0 must reach, and the window that holds the read (ns)
READS = (
    ("v(wl0)", 0, 1.0, 6.0),
    ("v(wl1)", 1, 6.0, 11.0),
    ("v(wl0)", 0, 11.0, 13.6),
)
SETTLE_NS = 1.5  # Q0 is sampled this long after SAE rises


class BenchError(Exception):
    pass


def _within(edges, start, stop):
    return edges[(edges > start) & (edges < stop)]


def read_figures(time, vdd, wordline, sae, bl, blb, q, start, stop, expected):
    """Split at SAE (V), WL to SAE (s), whether Q took the expected level and the bitline swing (V)."""
    rises = _within(crossings(time, wordline, vdd / 2, rising=True), start, stop)
    if not len(rises):
        raise BenchError(f"the wordline does not rise between {start * 1e9:g} and {stop * 1e9:g} ns")
    fires = _within(crossings(time, sae, vdd / 2, rising=True), start, stop)
    fires = fires[fires > rises[0]]
    if not len(fires):
        raise BenchError(f"SAE does not rise after the wordline at {rises[0] * 1e9:.3f} ns")
    fire = fires[0]
    split = abs(value_at(time, bl, fire) - value_at(time, blb, fire))
    sample = min(fire + SETTLE_NS * 1e-9, stop - 0.1e-9)
    level = value_at(time, q, sample)
    right = level > 0.8 * vdd if expected else level < 0.2 * vdd

    # the low bitline's fall sets the precharge energy of the read
    window = (time >= rises[0]) & (time < stop)
    swing = vdd - min(bl[window].min(), blb[window].min())
    return split, fire - rises[0], right, swing


def figures(plot):
    """split_mv (least), t_wl_sae_ns (latest), swing_mv (largest), i_cell_ua and reads_ok of one run."""
    time = plot["time"]
    if len(time) < 10 or time[-1] < READS[-1][3] * 1e-9 - 0.2e-9:
        raise BenchError("the run stops before the last read ends")
    vdd = float(np.median(plot["v(vdd)"]))
    splits, delays, swings, right = [], [], [], 0
    for name, expected, start, stop in READS:
        split, delay, ok, swing = read_figures(time, vdd, plot[name], plot["v(sae)"], plot["v(bl0)"],
                                               plot["v(blb0)"], plot["v(q0)"], start * 1e-9,
                                               stop * 1e-9, expected)
        splits.append(split)
        delays.append(delay)
        swings.append(swing)
        right += ok
    # current out of the held bitline into the reference cell
    current = -float(np.median(plot["i(vref_bl)"]))
    if not current > 0:
        raise BenchError(f"the reference cell draws no read current ({current:.3g} A)")
    return {
        "split_mv": min(splits) * 1e3,
        "t_wl_sae_ns": max(delays) * 1e9,
        "swing_mv": max(swings) * 1e3,
        "i_cell_ua": current * 1e6,
        "reads_ok": right,
    }


def post(folder):
    values = figures(raw.read_last(Path(folder) / RAW_NAME))
    print(f"split_mv = {values['split_mv']:.2f}")
    print(f"t_wl_sae_ns = {values['t_wl_sae_ns']:.4f}")
    print(f"swing_mv = {values['swing_mv']:.2f}")
    print(f"i_cell_ua = {values['i_cell_ua']:.2f}")
    print(f"reads_ok = {values['reads_ok']}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gulf_sense.column")
    sub = parser.add_subparsers(dest="command", required=True)
    run = sub.add_parser("post", help="figures from a finished run")
    run.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.folder:
        parser.error("no run folder: give one or set SIGNOFF_DIR")
    try:
        post(args.folder)
    except (raw.RawError, BenchError) as error:
        print(f"column: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
