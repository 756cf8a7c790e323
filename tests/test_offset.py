import numpy as np
import pytest
from scipy import stats

from gulf_sense import offset

STEPS_BISECT = 8
RESOLUTION_MV = 0.25  # half the last bracket, 128 mV / 2**8 / 2


def search_table(true_offsets, swapped=False, wrong_at_check=(), end_mv=64.0, seen=None):
    """The table the deck writes for slices with the given offsets (mV).

    seen maps the split that the search aims at to the split that the bench records at SAE.
    """
    slices = len(true_offsets)
    low = np.full(slices, -end_mv)
    high = np.full(slices, end_mv)
    phases, splits = [], []
    phases += [offset.PHASE_ENDS] * 2
    splits += [np.full(slices, -end_mv), np.full(slices, end_mv)]
    reads = []

    def decide(split):
        read = (split > np.asarray(true_offsets)).astype(float)
        return 1.0 - read if swapped else read

    for split in splits:
        reads.append(decide(split))
    for _ in range(STEPS_BISECT):
        split = 0.5 * (low + high)
        read = decide(split)
        high = np.where(read > 0.5, split, high)
        low = np.where(read > 0.5, low, split)
        phases.append(offset.PHASE_BISECT)
        splits.append(split)
        reads.append(read)
    for split_value in (15.0, -15.0):
        split = np.full(slices, split_value)
        read = decide(split)
        for slice_index, sign in wrong_at_check:
            if sign * split_value > 0:
                read[slice_index] = 1.0 - float(split_value > 0)
        phases.append(offset.PHASE_CHECK)
        splits.append(split)
        reads.append(read)
    splits = np.array(splits)
    if seen is not None:
        splits = seen(splits)
    return np.array(phases, float), splits, np.array(reads)


def write_raw(path, phase, splits, reads):
    names = ["phase"] + [f"split{s}" for s in range(4)] + [f"read{s}" for s in range(4)]
    columns = [phase] + [splits[:, s] for s in range(4)] + [reads[:, s] for s in range(4)]
    data = np.column_stack(columns).astype("<f8")
    header = [
        "Title: sa_offset",
        "Date: none",
        "Plotname: unknown",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(phase)}",
        "Variables:",
    ]
    header += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    header.append("Binary:")
    path.write_bytes(("\n".join(header) + "\n").encode() + data.tobytes())


def write_run(folder, true_offsets, **options):
    folder.mkdir(parents=True, exist_ok=True)
    write_raw(folder / offset.RAW_NAME, *search_table(true_offsets, **options))
    return folder


# OFFSET OF ONE RUN
def test_post_finds_each_slice_offset(tmp_path, capsys):
    true_offsets = [7.3, -11.9, 0.2, 30.05]
    write_run(tmp_path, true_offsets)
    assert offset.main(["post", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["offset_mv"]) == pytest.approx(7.3, abs=RESOLUTION_MV)
    assert float(printed["offset1_mv"]) == pytest.approx(-11.9, abs=RESOLUTION_MV)
    assert float(printed["offset2_mv"]) == pytest.approx(0.2, abs=RESOLUTION_MV)
    assert float(printed["offset3_mv"]) == pytest.approx(30.05, abs=RESOLUTION_MV)
    assert float(printed["offset_abs_max_mv"]) == pytest.approx(30.05, abs=RESOLUTION_MV)
    # slice 3 sits beyond +15 mV, so it reads 0 at the +15 mV check
    assert printed["wrong_reads"] == "1"


@pytest.mark.parametrize("offsets, expected", [
    ([1.0, -9.0, 4.0, 8.5], -9.0),
    ([-8.5, 4.0, -1.0, 9.0], 9.0),
    ([0.5, 0.25, -0.75, 0.0], -0.75),
])
def test_largest_offset_keeps_sign_in_any_order(offsets, expected):
    assert offset.largest_offset(offsets) == expected


def test_largest_offset_of_nothing_fails():
    with pytest.raises(offset.OffsetError):
        offset.largest_offset([])


def test_post_reads_signoff_dir(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, [-3.0, 3.0, 5.0, -5.0])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert offset.main(["post"]) == 0
    first = capsys.readouterr().out.splitlines()[0]
    assert first.startswith("offset_mv = ")
    assert float(first.split(" = ")[1]) == pytest.approx(-3.0, abs=RESOLUTION_MV)


def test_known_gaussian_set(tmp_path):
    rng = np.random.default_rng(5)
    true_offsets = rng.normal(2.0, 9.0, size=(10, 4))
    folders = [write_run(tmp_path / f"sample{k}", row) for k, row in enumerate(true_offsets)]
    measured = np.array([offset.run_figures(f / offset.RAW_NAME)[0] for f in folders])
    assert np.max(np.abs(measured - true_offsets)) <= RESOLUTION_MV
    figures = offset.summary(measured.ravel(), 90.0)
    assert figures["sigma_mv"] == pytest.approx(np.std(true_offsets, ddof=1), abs=0.1)
    assert figures["mean_mv"] == pytest.approx(np.mean(true_offsets), abs=0.1)


def test_offset_from_splits_seen_at_sae(tmp_path):
    # the bench sets a cell current and records the split it gives at SAE, which is neither
    # the aimed split nor round; the decisions follow the recorded split
    def seen(target):
        return 1.38 * target - 2.1

    true_offsets = np.array([9.7, -23.4, 0.6, 41.0])
    aimed = (true_offsets + 2.1) / 1.38
    phase, splits, reads = search_table(aimed, seen=seen)
    write_raw(tmp_path / offset.RAW_NAME, phase, splits, reads)
    offsets, _ = offset.run_figures(tmp_path / offset.RAW_NAME)
    assert np.max(np.abs(np.array(offsets) - true_offsets)) <= 1.38 * RESOLUTION_MV


def test_short_end_reads_fail(tmp_path):
    write_raw(tmp_path / offset.RAW_NAME, *search_table([1.0, 2.0, 3.0, 4.0], end_mv=20.0))
    with pytest.raises(offset.OffsetError, match="end reads"):
        offset.run_figures(tmp_path / offset.RAW_NAME)


# BROKEN RUNS
def test_swapped_bitlines_fail(tmp_path, capsys):
    write_run(tmp_path, [1.0, 2.0, 3.0, 4.0], swapped=True)
    with pytest.raises(offset.OffsetError, match="polarity"):
        offset.run_figures(tmp_path / offset.RAW_NAME)
    assert offset.main(["post", str(tmp_path)]) != 0
    assert "polarity" in capsys.readouterr().err


def test_offset_outside_range_fails(tmp_path):
    write_run(tmp_path, [1.0, 80.0, 3.0, 4.0])
    with pytest.raises(offset.OffsetError, match="slice 1"):
        offset.run_figures(tmp_path / offset.RAW_NAME)


def test_missing_raw_fails(tmp_path, capsys):
    assert offset.main(["post", str(tmp_path)]) != 0
    assert "no raw file" in capsys.readouterr().err


def test_truncated_raw_fails(tmp_path):
    write_run(tmp_path, [1.0, 2.0, 3.0, 4.0])
    path = tmp_path / offset.RAW_NAME
    path.write_bytes(path.read_bytes()[:-40])
    with pytest.raises(offset.OffsetError, match="cut short"):
        offset.run_figures(path)
    assert offset.main(["post", str(tmp_path)]) != 0


def test_raw_without_decisions_fails(tmp_path):
    phase, splits, reads = search_table([1.0, 2.0, 3.0, 4.0])
    write_raw(tmp_path / offset.RAW_NAME, phase, splits, reads)
    text = (tmp_path / offset.RAW_NAME).read_bytes().replace(b"read3", b"other")
    (tmp_path / offset.RAW_NAME).write_bytes(text)
    with pytest.raises(offset.OffsetError, match="read3"):
        offset.run_figures(tmp_path / offset.RAW_NAME)


# YIELD
def test_bit_and_word_yield_known_answer():
    assert offset.bit_yield(90.0, 0.0, 12.0) == pytest.approx(stats.norm.cdf(7.5), rel=1e-12)
    assert offset.bit_yield(30.0, 0.0, 12.0) == pytest.approx(0.993790, abs=1e-6)
    assert offset.bit_yield(30.0, 6.0, 12.0) == pytest.approx(0.977250, abs=1e-6)
    assert offset.bit_yield(30.0, -6.0, 12.0) == pytest.approx(0.977250, abs=1e-6)
    offsets = [-12.0, 12.0]
    figures = offset.summary(offsets, 30.0)
    assert figures["sigma_mv"] == pytest.approx(16.970563, abs=1e-6)
    assert figures["word_yield"] == pytest.approx(figures["bit_yield"] ** 16, rel=1e-12)
    sigma_12 = offset.summary([-12.0 / np.sqrt(2.0), 12.0 / np.sqrt(2.0)], 90.0)
    assert sigma_12["sigma_mv"] == pytest.approx(12.0, rel=1e-12)
    assert sigma_12["bit_fail"] == pytest.approx(3.19e-14, rel=0.01)
    assert sigma_12["word_fail"] == pytest.approx(16 * 3.19e-14, rel=0.01)
    assert offset.summary([-6.0, 6.0, -6.0, 6.0], 20.0)["word_yield"] == pytest.approx(0.96931, abs=1e-4)


def test_wrong_reads_counted(tmp_path):
    write_run(tmp_path, [1.0, 2.0, 20.0, -18.0], wrong_at_check=[(0, +1)])
    _, wrong = offset.run_figures(tmp_path / offset.RAW_NAME)
    # slice 0 is forced wrong at +15 mV, slices 2 and 3 are wrong from their own offsets
    assert wrong == 3


def test_yield_check_known_numbers():
    offsets = np.array([-9.0, 9.0] * 20)
    sigma = np.std(offsets, ddof=1)
    check = offset.yield_check(offsets, observed=15, reads=320, split_mv=15.0)
    expected = 160 * 2 * stats.norm.sf(15.0 / sigma)
    assert check["predicted"] == pytest.approx(expected, rel=1e-9)
    assert check["predicted"] == pytest.approx(15.97, abs=0.02)
    assert check["low"] <= 15 <= check["high"]
    assert check["passed"]
    assert not offset.yield_check(offsets, observed=40, reads=320, split_mv=15.0)["passed"]
    assert not offset.yield_check(offsets, observed=2, reads=320, split_mv=15.0)["passed"]


def test_yield_check_reads_at_their_own_splits():
    offsets = np.array([-9.0, 9.0] * 20)
    sigma = np.std(offsets, ddof=1)
    splits = np.array([8.0, -12.0, 10.5, -9.5])
    expected = (stats.norm.sf(8.0 / sigma) + stats.norm.cdf(-12.0 / sigma)
                + stats.norm.sf(10.5 / sigma) + stats.norm.cdf(-9.5 / sigma))
    check = offset.yield_check(offsets, observed=1, reads=4, split_mv=splits)
    assert check["predicted"] == pytest.approx(expected, rel=1e-9)
    # the same splits in the other order predict the same count
    again = offset.yield_check(offsets, observed=1, reads=4, split_mv=splits[::-1])
    assert again["predicted"] == pytest.approx(expected, rel=1e-9)
    with pytest.raises(offset.OffsetError, match="splits"):
        offset.yield_check(offsets, observed=1, reads=5, split_mv=splits)


def test_yieldcheck_command(tmp_path, capsys):
    folders = []
    rng = np.random.default_rng(11)
    for k in range(10):
        folders.append(str(write_run(tmp_path / f"s{k}", rng.normal(0.0, 9.0, 4))))
    assert offset.main(["yieldcheck", *folders]) == 0
    assert "observed_wrong" in capsys.readouterr().out
    every_read_wrong = [(s, sign) for s in range(4) for sign in (1, -1)]
    for k in range(10):
        write_run(tmp_path / f"s{k}", rng.normal(0.0, 9.0, 4), wrong_at_check=every_read_wrong)
    assert offset.main(["yieldcheck", *folders]) != 0
