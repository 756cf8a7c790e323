import argparse
import datetime
import re
import subprocess
import sys
import zlib
from pathlib import Path

import numpy as np
from scipy import stats

from gulf_sense.model import BenchError, parse_printed

WORD_BITS = 16
READS = 1_000_000  # word reads for each split and corner
REDUCED_SPLIT_SIGMAS = 3.0
CONFIDENCE = 0.997
YIELD_SOURCES = ("model/sram16x16_rn.sv", "model/sram16x16_rn_yield.sv")
TOP = "sram16x16_rn_yield"


# INPUTS

def offset_figures(text):
    """Offset mean and sigma (mV) of each corner from the yield check record."""
    figures = {}
    corner = None
    for line in text.splitlines():
        section = re.match(r"^\[(\w+)\]\s*$", line)
        if section:
            corner = section.group(1)
            figures[corner] = {}
            continue
        found = re.match(r"^(offset_mean_mv|offset_sigma_mv)\s*=\s*(\S+)\s*$", line)
        if found and corner:
            try:
                figures[corner][found.group(1)] = float(found.group(2))
            except ValueError:
                raise BenchError(f"[{corner}] {found.group(1)}: unreadable value {found.group(2)!r}") from None
    result = {}
    for corner, values in figures.items():
        if "offset_mean_mv" in values and "offset_sigma_mv" in values:
            result[corner] = (values["offset_mean_mv"], values["offset_sigma_mv"])
    return result


def bench_figures(folder, corner):
    """Figures that the model bench printed at one corner of a signoff sim folder."""
    log = Path(folder) / corner / "spec" / "model" / corner / "command.log"
    if not log.is_file():
        raise BenchError(f"{log}: no model bench log")
    figures = parse_printed(log.read_text(errors="replace"))
    if "column_split_mv" not in figures or "access_err_pct" not in figures:
        raise BenchError(f"{log}: the model bench did not finish")
    return figures


# PREDICTION

def predicted(split_mv, mean_mv, sigma_mv, ones, bits, words):
    """Expected wrong bits and words for random data, and the specification's yield."""
    if sigma_mv <= 0:
        raise BenchError("sigma must be positive")
    # a stored 1 reads wrong when V_os is above the split, a stored 0 when it is below -split
    wrong_one = stats.norm.sf((split_mv - mean_mv) / sigma_mv)
    wrong_zero = stats.norm.cdf((-split_mv - mean_mv) / sigma_mv)
    bit_fail = 0.5 * (wrong_one + wrong_zero)
    word_fail = float(-np.expm1(WORD_BITS * np.log1p(-bit_fail)))
    margin = (split_mv - abs(mean_mv)) / sigma_mv
    bit_yield = float(stats.norm.cdf(margin))
    return {
        "wrong_bits": ones * wrong_one + (bits - ones) * wrong_zero,
        "wrong_words": words * word_fail,
        "bit_fail": bit_fail,
        "word_fail": word_fail,
        "bit_yield": bit_yield,
        "word_yield": bit_yield**WORD_BITS,
        "phi_word_fail": float(-np.expm1(WORD_BITS * stats.norm.logcdf(margin))),
    }


def bounds(count, probability):
    low, high = stats.binom.interval(CONFIDENCE, count, probability)
    return int(low), int(high)


# RUN

def run_reads(root, folder, split_mv, mean_mv, sigma_mv, reads, seed):
    folder.mkdir(parents=True, exist_ok=True)
    sources = [str(Path(root) / name) for name in YIELD_SOURCES]
    parameters = {"SPLIT_MV": split_mv, "OFFSET_MEAN": mean_mv, "OFFSET_SIGMA": sigma_mv,
                  "READS": reads, "SEED": seed}
    overrides = [f"-P{TOP}.{name}={value:.6g}" if isinstance(value, float) else f"-P{TOP}.{name}={value}"
                 for name, value in parameters.items()]
    result = subprocess.run(["iverilog", "-g2012", "-s", TOP, "-o", "yield.vvp"] + overrides + sources,
                            cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stderr.strip()[-300:]}")
    result = subprocess.run(["vvp", "-n", "yield.vvp"], cwd=folder, capture_output=True, text=True)
    (folder / "vvp.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp failed: {result.stderr.strip()[-300:]}")
    counts = parse_printed(result.stdout)
    for name in ("reads", "bits", "ones", "wrong_bits", "wrong_words"):
        if name not in counts:
            raise BenchError(f"the yield run printed no {name}")
    if counts["reads"] != reads:
        raise BenchError(f"the yield run made {counts['reads']:g} reads, expected {reads}")
    return {name: int(value) for name, value in counts.items() if name != "split_mv"}


def corner_seed(corner, split_index):
    return zlib.crc32(f"{corner}:{split_index}".encode()) & 0x3FFFFFFF


def record_split(root, folder, corner, index, split_mv, mean_mv, sigma_mv, reads):
    seed = corner_seed(corner, index)
    counts = run_reads(root, folder, split_mv, mean_mv, sigma_mv, reads, seed)
    expected = predicted(split_mv, mean_mv, sigma_mv, counts["ones"], counts["bits"], counts["reads"])
    bit_low, bit_high = bounds(counts["bits"], expected["bit_fail"])
    word_low, word_high = bounds(counts["reads"], expected["word_fail"])
    passed = bit_low <= counts["wrong_bits"] <= bit_high and word_low <= counts["wrong_words"] <= word_high
    lines = [
        f"split_mv = {split_mv:.1f}",
        f"seed = {seed}",
        f"reads = {counts['reads']}",
        f"bits = {counts['bits']}",
        f"bit_yield = {expected['bit_yield']:.12f}",
        f"word_yield = {expected['word_yield']:.12f}",
        f"phi_word_fail = {expected['phi_word_fail']:.3e}",
        f"predicted_bit_fail = {expected['bit_fail']:.3e}",
        f"predicted_wrong_bits = {expected['wrong_bits']:.1f}",
        f"observed_wrong_bits = {counts['wrong_bits']}",
        f"bit_bounds = {bit_low} {bit_high}",
        f"predicted_wrong_words = {expected['wrong_words']:.1f}",
        f"observed_wrong_words = {counts['wrong_words']}",
        f"word_bounds = {word_low} {word_high}",
        f"observed_word_yield = {1 - counts['wrong_words'] / counts['reads']:.6f}",
        f"within_bounds = {int(passed)}",
    ]
    return lines, passed


def record(root, offsets_path, runs, corners, reads, work):
    offsets = offset_figures(Path(offsets_path).read_text())
    status = 0
    lines = [
        "# Generated by 'python3 -m gulf_sense.model_yield record', which 'make yield-record' runs after",
        "# the model bench of signoff/sram16x16.toml at each corner. It runs the model's sense-amplifier",
        "# decision in Icarus on random words with a fresh Gaussian offset for every bit. The words come",
        "# from their own xorshift64* generator, the offsets from $dist_normal.",
        "# Offset mean and sigma come from the 40-sample offset set of the yield check record",
        "# (make yield-check) on the extracted col_slice4; the measured",
        "# split is the column bench's least split at SAE from the model bench run (transistors).",
        f"# The reduced split is {REDUCED_SPLIT_SIGMAS:g} sigma. Predictions: a stored 1 fails with",
        "# Q((split - mean)/sigma), a stored 0 with Phi((-split - mean)/sigma); bit_yield is",
        "# Phi((split - |mean|)/sigma) and word_yield its sixteenth power. Bounds are binomial at 99.7 %.",
        f"# commit {_commit(root)}, {datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d}",
    ]
    for corner in corners:
        lines += ["", f"[{corner}]"]
        try:
            if corner not in offsets:
                raise BenchError(f"{offsets_path}: no offset mean and sigma for {corner}")
            mean, sigma = offsets[corner]
            figures = bench_figures(runs, corner)
            lines += [f"offset_mean_mv = {mean:.3f}", f"offset_sigma_mv = {sigma:.3f}",
                      f"access_err_pct = {figures['access_err_pct']:.2f}"]
            splits = (("measured", figures["column_split_mv"]),
                      ("reduced", round(REDUCED_SPLIT_SIGMAS * sigma, 1)))
            for index, (name, split) in enumerate(splits):
                lines.append(f"# {name} split")
                split_lines, passed = record_split(root, Path(work) / f"{corner}_{name}", corner, index,
                                                   split, mean, sigma, reads)
                lines += split_lines
                status |= not passed
        except BenchError as error:
            lines.append(f"error = {error}")
            status = 1
    return "\n".join(lines) + "\n", status


def _commit(root):
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    return result.stdout.strip() or "unknown"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gulf_sense.model_yield")
    sub = parser.add_subparsers(dest="command", required=True)
    run = sub.add_parser("record", help="random reads of the model at each corner against Phi")
    run.add_argument("corners", nargs="+")
    run.add_argument("--offsets", required=True, help="the yield check record")
    run.add_argument("--runs", required=True, help="folder of the model bench runs, one a corner")
    run.add_argument("--work", default="build/yield_record", help="folder for the Icarus runs")
    run.add_argument("--reads", type=int, default=READS)
    args = parser.parse_args(argv)
    try:
        text, status = record(Path.cwd(), args.offsets, args.runs, args.corners, args.reads, args.work)
    except (BenchError, OSError) as error:
        print(f"model_yield: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return status


if __name__ == "__main__":
    sys.exit(main())
