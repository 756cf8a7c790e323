import argparse
import os
import sys
from pathlib import Path

import numpy as np
from scipy import stats

from gulf_sense import raw

RAW_NAME = "sa_offset.raw"
SLICES = 4
END_MIN_MV = 32.0
CHECK_SPLIT_MV = 10.0
WORD_BITS = 16

# PHASES OF THE SEARCH TABLE
PHASE_ENDS = 0
PHASE_BISECT = 1
PHASE_CHECK = 2


class OffsetError(Exception):
    pass


def read_table(path):
    """Return phase, splits (steps x slices, mV) and reads (steps x slices, 0 or 1)."""
    try:
        plot = raw.read_last(path)
    except raw.RawError as error:
        raise OffsetError(str(error)) from None
    try:
        phase = np.rint(plot["phase"]).astype(int)
        splits = np.column_stack([plot[f"split{s}"] for s in range(SLICES)])
        reads = np.column_stack([plot[f"read{s}"] for s in range(SLICES)])
    except raw.RawError as error:
        raise OffsetError(f"{path}: {error}") from None
    if not np.all(np.isfinite(splits)) or not np.all(np.isfinite(reads)):
        raise OffsetError(f"{path}: non-finite value in the search table")
    return phase, splits, (reads > 0.5).astype(int)


def slice_offset(splits, reads, phase, slice_index=0):
    """Signed split (BL minus BLB, mV) at which one slice's decision flips.

    The splits are those the bench saw at SAE, so the two ends need only lie on either side of
    zero and at least END_MIN_MV out.
    """
    ends = phase == PHASE_ENDS
    if not ends.any():
        raise OffsetError(f"slice {slice_index}: no end-of-range reads")
    end_splits = splits[ends]
    if end_splits.min() > -END_MIN_MV or end_splits.max() < END_MIN_MV:
        raise OffsetError(
            f"slice {slice_index}: end reads at {end_splits.tolist()} mV, expected one at or below "
            f"-{END_MIN_MV:g} mV and one at or above +{END_MIN_MV:g} mV"
        )
    for split, read in zip(end_splits, reads[ends]):
        if read != (split > 0):
            raise OffsetError(
                f"slice {slice_index}: read {read} at {split:+g} mV, wrong polarity or no flip inside the end reads"
            )

    search = (phase == PHASE_ENDS) | (phase == PHASE_BISECT)
    ones = splits[search][reads[search] == 1]
    zeros = splits[search][reads[search] == 0]
    if len(ones) == 0 or len(zeros) == 0:
        raise OffsetError(f"slice {slice_index}: no flip found inside the end reads")
    high = ones.min()
    low = zeros.max()
    if low >= high:
        raise OffsetError(f"slice {slice_index}: decisions are not monotonic (0 at {low:g} mV, 1 at {high:g} mV)")
    return 0.5 * (low + high)


def check_splits(splits, phase):
    """The signed splits (mV) of the reduced-split reads, one per read."""
    values = splits[phase == PHASE_CHECK].ravel()
    if values.size == 0:
        raise OffsetError("no reduced-split reads")
    if (values > 0).sum() != (values < 0).sum():
        raise OffsetError(f"reduced-split reads at {values.tolist()} mV, expected as many of each sign")
    return values


def wrong_reads(splits, reads, phase):
    """Count the fixed-split reads whose decision disagrees with the sign of the split."""
    check = phase == PHASE_CHECK
    return int(np.sum(reads[check] != (splits[check] > 0)))


def largest_offset(offsets):
    """The offset of largest magnitude among the slices, with its sign."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size == 0:
        raise OffsetError("no offsets")
    return float(offsets[np.argmax(np.abs(offsets))])


def run_figures(path):
    phase, splits, reads = read_table(path)
    offsets = [slice_offset(splits[:, s], reads[:, s], phase, s) for s in range(SLICES)]
    return offsets, wrong_reads(splits, reads, phase)


# DATASHEET SUMMARY
def summary(offsets, split_mv):
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size < 2:
        raise OffsetError("need at least two offsets for a sigma")
    mean = float(offsets.mean())
    sigma = float(offsets.std(ddof=1))
    bit = bit_yield(split_mv, mean, sigma)
    bit_fail = float(stats.norm.sf((split_mv - abs(mean)) / sigma))
    return {
        "mean_mv": mean,
        "sigma_mv": sigma,
        "bit_yield": bit,
        "word_yield": bit**WORD_BITS,
        "bit_fail": bit_fail,
        "word_fail": float(-np.expm1(WORD_BITS * np.log1p(-bit_fail))),
    }


def bit_yield(split_mv, mean_mv, sigma_mv):
    if sigma_mv <= 0:
        raise OffsetError("sigma must be positive")
    return float(stats.norm.cdf((split_mv - abs(mean_mv)) / sigma_mv))


# YIELD CHECK AT A REDUCED SPLIT
def expected_wrong(mean_mv, sigma_mv, splits_mv):
    """Expected count of wrong reads over reads at the given signed splits."""
    splits_mv = np.asarray(splits_mv, dtype=float)
    wrong = np.where(splits_mv > 0,
                     stats.norm.sf((splits_mv - mean_mv) / sigma_mv),
                     stats.norm.cdf((splits_mv - mean_mv) / sigma_mv))
    return float(wrong.sum())


def yield_check(offsets, observed, reads, split_mv=CHECK_SPLIT_MV, confidence=0.997):
    """Predicted wrong reads from Phi and the binomial bounds on the observed count.

    split_mv is either one magnitude, read half the time at each sign, or the signed split of
    every read.
    """
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size < 2 or reads < 2:
        raise OffsetError("need at least two offsets and two reads")
    mean = float(offsets.mean())
    sigma = float(offsets.std(ddof=1))
    if sigma <= 0:
        raise OffsetError("offsets have no spread, mismatch does not act")
    splits = np.atleast_1d(np.asarray(split_mv, dtype=float))
    if splits.size == 1:
        splits = np.concatenate([np.full(reads // 2, abs(splits[0])), np.full(reads - reads // 2, -abs(splits[0]))])
    if splits.size != reads:
        raise OffsetError(f"{splits.size} splits for {reads} reads")
    predicted = expected_wrong(mean, sigma, splits)
    probability = predicted / reads
    low, high = stats.binom.interval(confidence, reads, probability)
    return {
        "predicted": float(predicted),
        "observed": int(observed),
        "low": int(low),
        "high": int(high),
        "reads": int(reads),
        "passed": bool(low <= observed <= high),
    }


# COMMANDS
def _run_dirs(dirs):
    results = []
    for folder in dirs:
        offsets, wrong = run_figures(Path(folder) / RAW_NAME)
        results.append((offsets, wrong))
    return results


def command_post(args):
    folder = Path(args.dir or _signoff_dir())
    offsets, wrong = run_figures(folder / RAW_NAME)
    print(f"offset_mv = {offsets[0]:.4f}")
    for s in range(1, SLICES):
        print(f"offset{s}_mv = {offsets[s]:.4f}")
    print(f"offset_abs_max_mv = {abs(largest_offset(offsets)):.4f}")
    print(f"wrong_reads = {wrong}")


def command_summary(args):
    results = _run_dirs(args.dirs)
    offsets = [value for run, _ in results for value in run]
    figures = summary(offsets, args.split)
    print(f"samples = {len(results)}")
    print(f"offsets = {len(offsets)}")
    print(f"offset_mean_mv = {figures['mean_mv']:.3f}")
    print(f"offset_sigma_mv = {figures['sigma_mv']:.3f}")
    print(f"bit_yield = {figures['bit_yield']:.12f}")
    print(f"word_yield = {figures['word_yield']:.12f}")
    print(f"bit_fail = {figures['bit_fail']:.3e}")
    print(f"word_fail = {figures['word_fail']:.3e}")


def command_yieldcheck(args):
    results = _run_dirs(args.dirs)
    splits = []
    for folder in args.dirs:
        phase, table_splits, _ = read_table(Path(folder) / RAW_NAME)
        splits.append(check_splits(table_splits, phase))
    splits = np.concatenate(splits)
    offsets = [value for run, _ in results for value in run]
    observed = sum(wrong for _, wrong in results)
    check = yield_check(offsets, observed, splits.size, splits)
    print(f"split_mv = {np.abs(splits).mean():.2f} (from {np.abs(splits).min():.2f} to {np.abs(splits).max():.2f})")
    print(f"reads = {check['reads']}")
    print(f"predicted_wrong = {check['predicted']:.3f}")
    print(f"observed_wrong = {check['observed']}")
    print(f"bounds = {check['low']} {check['high']}")
    if not check["passed"]:
        print("observed wrong reads lie outside the binomial bounds", file=sys.stderr)
        return 1
    return 0


def _signoff_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise OffsetError("SIGNOFF_DIR is not set and no folder was given")
    return folder


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gulf_sense.offset")
    commands = parser.add_subparsers(dest="command", required=True)
    post = commands.add_parser("post", help="offsets of one run folder")
    post.add_argument("dir", nargs="?")
    post.set_defaults(handler=command_post)
    summary_parser = commands.add_parser("summary", help="mean, sigma and yield over run folders")
    summary_parser.add_argument("dirs", nargs="+")
    summary_parser.add_argument("--split", type=float, default=90.0, help="bitline split, mV")
    summary_parser.set_defaults(handler=command_summary)
    check = commands.add_parser("yieldcheck", help="wrong reads at the reduced split against Phi")
    check.add_argument("dirs", nargs="+")
    check.set_defaults(handler=command_yieldcheck)
    args = parser.parse_args(argv)
    try:
        return args.handler(args) or 0
    except OffsetError as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
