import argparse
import os
import sys
from pathlib import Path

import numpy as np

from gulf_sense import raw
from gulf_sense.macro import crossings

RAW_NAME = "setup.raw"
ROWS = 16

# The accesses of benches/setup.sp, one a rising edge: (address, write, data)
ACCESSES = (
    (0, 0, 0), (0, 0, 1), (0, 1, 1), (12, 0, 0), (4, 1, 0),
    (8, 0, 1), (15, 1, 1), (5, 0, 0), (10, 1, 0), (0, 0, 1),
)
INPUTS = ("en", "we", "a0", "a1", "a2", "a3", "d")
DATA_OUTPUTS = ("dw0", "dw15")
SELECTED_LEVEL = 0.9  # of VDD, the selected line must reach it
DATA_LEVEL = 0.1  # of VDD, the written data must stay this close to its rail
WINDOW_START = 0.5e-9  # an access's window opens this long before its edge


class BenchError(Exception):
    pass


def _first(edges, start, stop):
    inside = edges[(edges > start) & (edges < stop)]
    return float(inside[0]) if len(inside) else None


def _edges(time, signal, vdd):
    return np.sort(np.concatenate([crossings(time, signal, vdd / 2, rising=True),
                                   crossings(time, signal, vdd / 2, rising=False)]))


def _pin_timing(plot, time, vdd, clock, period):
    """The largest setup and hold that any input pin had at any later edge (s)."""
    setups, holds = [], []
    for name in INPUTS:
        edges = _edges(time, plot[f"v({name})"], vdd)
        for edge in clock[1:]:
            before = edges[(edges > edge - period / 2) & (edges < edge)]
            after = edges[(edges > edge) & (edges < edge + period / 2)]
            setups += list(edge - before)
            holds += list(after - edge)
    if not setups or not holds:
        raise BenchError("no input moves around the rising edges")
    return max(setups), max(holds)


def _access(plot, time, vdd, edge, access, period):
    """Clock-to-line delays, the highest unselected line and whether the access worked."""
    address, write, data = access
    window = (time > edge - WINDOW_START) & (time < edge + period - WINDOW_START)
    selected = plot[f"v(wl{address})"]
    rise = _first(crossings(time, selected, vdd / 2, rising=True), edge, edge + period / 2)
    worked = rise is not None and selected[window].max() >= SELECTED_LEVEL * vdd

    idle = [plot[f"v(wl{row})"] for row in range(ROWS) if row != address]
    idle.append(plot["v(rwl)"] if write else plot["v(wen)"])
    highest = max(float(line[window].max()) for line in idle)

    enable = plot["v(wen)"] if write else plot["v(rwl)"]
    enable_rise = _first(crossings(time, enable, vdd / 2, rising=True), edge, edge + period / 2)
    worked = worked and enable_rise is not None
    if write and enable_rise is not None:
        fall = _first(crossings(time, enable, vdd / 2, rising=False), enable_rise, edge + period)
        if fall is None:
            raise BenchError(f"WEN does not fall after the edge at {edge * 1e9:.2f} ns")
        held = (time >= enable_rise) & (time <= fall)
        target = vdd if data else 0.0
        for name in DATA_OUTPUTS:
            if np.abs(plot[f"v({name})"][held] - target).max() > DATA_LEVEL * vdd:
                worked = False
    delays = {
        "wl": None if rise is None else rise - edge,
        "rwl": None if write or enable_rise is None else enable_rise - edge,
    }
    return delays, highest, worked


def figures(plot):
    """glitch_pct, wl_late_ps, accesses_ok, setup_ns and hold_ns of one run."""
    time = plot["time"]
    if len(time) < 10:
        raise BenchError("the run holds no waveform")
    vdd = float(np.median(plot["v(vdd)"]))
    clock = crossings(time, plot["v(clk)"], vdd / 2, rising=True)
    if len(clock) != len(ACCESSES):
        raise BenchError(f"{len(clock)} rising clock edges, the bench has {len(ACCESSES)}")
    period = float(np.median(np.diff(clock)))
    if time[-1] < clock[-1] + period - WINDOW_START:
        raise BenchError("the run stops before the last access ends")

    # nothing may rise before the first edge, while reset ends and the first inputs settle
    start = time < clock[0] - WINDOW_START
    lines = [f"v(wl{row})" for row in range(ROWS)] + ["v(rwl)", "v(wen)"]
    highest = [max(float(plot[name][start].max()) for name in lines)]

    reference, lateness, worked = None, [], 0
    for index, (edge, access) in enumerate(zip(clock, ACCESSES)):
        delays, peak, ok = _access(plot, time, vdd, edge, access, period)
        highest.append(peak)
        worked += ok
        if index == 0:
            if delays["wl"] is None or delays["rwl"] is None:
                raise BenchError("the reference read does not raise its wordline and RWL")
            reference = delays
            continue
        for name, delay in delays.items():
            if delay is not None:
                lateness.append(delay - reference[name])
    setup, hold = _pin_timing(plot, time, vdd, clock, period)
    return {
        "glitch_pct": max(highest) / vdd * 100,
        "wl_late_ps": max(lateness) * 1e12,
        "accesses_ok": worked,
        "setup_ns": setup * 1e9,
        "hold_ns": hold * 1e9,
    }


def post(folder):
    values = figures(raw.read_last(Path(folder) / RAW_NAME))
    print(f"glitch_pct = {values['glitch_pct']:.3f}")
    print(f"wl_late_ps = {values['wl_late_ps']:.2f}")
    print(f"accesses_ok = {values['accesses_ok']}")
    print(f"setup_ns = {values['setup_ns']:.4f}")
    print(f"hold_ns = {values['hold_ns']:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gulf_sense.setup")
    sub = parser.add_subparsers(dest="command", required=True)
    run = sub.add_parser("post", help="figures from a finished run")
    run.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.folder:
        parser.error("no run folder: give one or set SIGNOFF_DIR")
    try:
        post(args.folder)
    except (raw.RawError, BenchError) as error:
        print(f"setup: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
