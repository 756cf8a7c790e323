import argparse
import sys
from pathlib import Path

import numpy as np

from gulf_sense import macro, offset, raw, snm


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    return pyplot


# READ
def read(args):
    plot = raw.read_last(Path(args.folder) / macro.RAW_NAME)
    macro.plot_read(plot, args.cycle, args.png)


# BUTTERFLY
def butterfly(args):
    plot = raw.read_last(Path(args.raw))
    sweep, left, right = plot["v(in)"], plot["v(left)"], plot["v(right)"]
    margin = snm.read_snm(sweep, left, right)
    pyplot = _pyplot()
    figure, axis = pyplot.subplots(figsize=(4.2, 4.2))
    axis.plot(sweep, left, label="left half")
    axis.plot(right, sweep, label="right half, mirrored")
    axis.set_xlabel("V(Q) (V)")
    axis.set_ylabel("V(QB) (V)")
    axis.set_title(f"read butterfly {args.title}, SNM {margin * 1e3:.0f} mV".replace("  ", " "), fontsize=9)
    axis.set_aspect("equal")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(args.png, dpi=90)


# OFFSET HISTOGRAM
def histogram(args):
    offsets = []
    for folder in args.dirs:
        values, _ = offset.run_figures(Path(folder) / offset.RAW_NAME)
        offsets.extend(values)
    offsets = np.asarray(offsets)
    if offsets.size < 2:
        raise SystemExit("plots: need at least two offsets")
    mean, sigma = offsets.mean(), offsets.std(ddof=1)
    pyplot = _pyplot()
    figure, axis = pyplot.subplots(figsize=(5.0, 3.2))
    bins = np.arange(-30, 30.5, 2.5)
    axis.hist(offsets, bins=bins, color="tab:blue", alpha=0.8)
    grid = np.linspace(-30, 30, 301)
    expected = offsets.size * 2.5 * np.exp(-0.5 * ((grid - mean) / sigma) ** 2) / (sigma * np.sqrt(2 * np.pi))
    axis.plot(grid, expected, color="tab:red", label=f"Gaussian, mean {mean:.2f} mV, sigma {sigma:.2f} mV")
    axis.set_xlabel("sense-amplifier offset (mV)")
    axis.set_ylabel("amplifiers")
    axis.set_title(f"{offsets.size} amplifiers, {args.title}", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.png, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gulf_sense.plots")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("read", help="one access of a macro run")
    one.add_argument("folder")
    one.add_argument("png")
    one.add_argument("--cycle", type=int, default=50)
    one.set_defaults(handler=read)
    cell = commands.add_parser("butterfly", help="read butterfly of an snm run")
    cell.add_argument("raw")
    cell.add_argument("png")
    cell.add_argument("--title", default="")
    cell.set_defaults(handler=butterfly)
    spread = commands.add_parser("histogram", help="offsets of sa_offset run folders")
    spread.add_argument("png")
    spread.add_argument("dirs", nargs="+")
    spread.add_argument("--title", default="")
    spread.set_defaults(handler=histogram)
    args = parser.parse_args(argv)
    args.handler(args)
    return 0


if __name__ == "__main__":
    sys.exit(main())
