import numpy as np
import pytest

from gulf_sense import column, raw
from tests import rawfile

VDD = 1.8
TIME = np.arange(0, 13.6e-9 + 1e-13, 1e-12)
EDGE = 50e-12


def pulse(rise, fall, low=0.0, high=VDD):
    """A trapezoid from low to high with 50 ps edges, 50 % points at rise and fall."""
    points = [0, rise - EDGE / 2, rise + EDGE / 2, fall - EDGE / 2, fall + EDGE / 2, TIME[-1]]
    return np.interp(TIME, points, [low, low, high, high, low, low])


def bitline(fall_start, slope, restore):
    """Precharged line falling at slope (V/s) from fall_start until restore."""
    level = VDD - slope * np.clip(TIME - fall_start, 0, None)
    level = np.maximum(level, 0.0)
    level[TIME >= restore] = VDD
    return level


def vectors(delays=(0.3e-9, 0.3e-9, 0.3e-9), slopes=(2e9, 2e9, 2e9), q_levels=(0, 1, 0),
            current=-150e-6):
    wordline_rise = (1.5e-9, 6.5e-9, 11.5e-9)
    sae = np.zeros_like(TIME)
    bl = np.full_like(TIME, VDD)
    blb = np.full_like(TIME, VDD)
    q = np.zeros_like(TIME)
    for index, (rise, delay, slope, level) in enumerate(zip(wordline_rise, delays, slopes, q_levels)):
        sae = np.maximum(sae, pulse(rise + delay, rise + 3e-9))
        falling = bitline(rise, slope, rise + 3e-9)
        window = (TIME >= rise - 0.5e-9) & (TIME < rise + 4e-9)
        # a stored 0 pulls BL, a stored 1 pulls BLB
        if index == 1:
            blb[window] = falling[window]
        else:
            bl[window] = falling[window]
        q[TIME >= rise + delay + 0.2e-9] = level * VDD
    return {
        "time": TIME,
        "v(vdd)": np.full_like(TIME, VDD),
        "v(wl0)": np.maximum(pulse(1.5e-9, 2.0e-9), pulse(11.5e-9, 12.0e-9)),
        "v(wl1)": pulse(6.5e-9, 7.0e-9),
        "v(sae)": sae,
        "v(bl0)": bl,
        "v(blb0)": blb,
        "v(q0)": q,
        "i(vref_bl)": np.full_like(TIME, current),
    }


def figures(tmp_path, **changes):
    path = tmp_path / column.RAW_NAME
    rawfile.write(path, vectors(**changes))
    return column.figures(raw.read_last(path))


def test_known_read(tmp_path):
    values = figures(tmp_path)
    # 2 V/ns for 0.3 ns
    assert values["split_mv"] == pytest.approx(600, abs=5)
    assert values["t_wl_sae_ns"] == pytest.approx(0.3, abs=0.002)
    assert values["i_cell_ua"] == pytest.approx(150, rel=1e-6)
    assert values["reads_ok"] == 3
    assert values["swing_mv"] == pytest.approx(1800, abs=1)


def test_swing_of_a_wordline_closed_early(tmp_path):
    signals = vectors()
    for name in ("v(bl0)", "v(blb0)"):
        signals[name] = np.maximum(signals[name], 0.9)
    path = tmp_path / column.RAW_NAME
    rawfile.write(path, signals)
    values = column.figures(raw.read_last(path))
    assert values["swing_mv"] == pytest.approx(900, abs=1)


def clamped(floors):
    """Reads whose low bitline stops at the given floors (V), one a read."""
    signals = vectors()
    for (name, start), floor in zip((("v(bl0)", 1e-9), ("v(blb0)", 6e-9), ("v(bl0)", 11e-9)), floors):
        window = (TIME >= start) & (TIME < start + 5e-9)
        signals[name][window] = np.maximum(signals[name][window], floor)
    return signals


@pytest.mark.parametrize("floors", [(0.9, 1.2, 1.5), (1.5, 1.2, 0.9), (1.2, 0.9, 1.5)])
def test_largest_swing_in_any_order(tmp_path, floors):
    path = tmp_path / column.RAW_NAME
    rawfile.write(path, clamped(floors))
    assert column.figures(raw.read_last(path))["swing_mv"] == pytest.approx(900, abs=1)


def test_least_split_and_latest_delay_in_both_orders(tmp_path):
    first = figures(tmp_path, delays=(0.2e-9, 0.4e-9, 0.3e-9), slopes=(1e9, 3e9, 2e9))
    second = figures(tmp_path, delays=(0.4e-9, 0.2e-9, 0.3e-9), slopes=(3e9, 1e9, 2e9))
    for values in (first, second):
        assert values["split_mv"] == pytest.approx(200, abs=5)
        assert values["t_wl_sae_ns"] == pytest.approx(0.4, abs=0.002)


def test_wrong_data_is_counted(tmp_path):
    assert figures(tmp_path, q_levels=(1, 1, 0))["reads_ok"] == 2
    assert figures(tmp_path, q_levels=(1, 0, 1))["reads_ok"] == 0


def test_current_sign(tmp_path):
    with pytest.raises(column.BenchError):
        figures(tmp_path, current=150e-6)


def test_sae_that_never_fires_fails(tmp_path):
    path = tmp_path / column.RAW_NAME
    data = vectors()
    data["v(sae)"] = np.zeros_like(TIME)
    rawfile.write(path, data)
    with pytest.raises(column.BenchError):
        column.figures(raw.read_last(path))


def test_short_run_fails(tmp_path):
    path = tmp_path / column.RAW_NAME
    data = {name: values[TIME < 8e-9] for name, values in vectors().items()}
    rawfile.write(path, data)
    with pytest.raises(column.BenchError):
        column.figures(raw.read_last(path))


def test_missing_or_cut_raw_file_fails(tmp_path):
    assert column.main(["post", str(tmp_path)]) == 1
    path = tmp_path / column.RAW_NAME
    rawfile.write(path, vectors())
    path.write_bytes(path.read_bytes()[:-800])
    assert column.main(["post", str(tmp_path)]) == 1


def test_missing_vector_fails(tmp_path):
    path = tmp_path / column.RAW_NAME
    data = vectors()
    del data["v(blb0)"]
    rawfile.write(path, data)
    assert column.main(["post", str(tmp_path)]) == 1


def test_post_prints_figures(tmp_path, capsys):
    rawfile.write(tmp_path / column.RAW_NAME, vectors())
    assert column.main(["post", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    values = dict(line.split(" = ") for line in printed.splitlines())
    assert list(values) == ["split_mv", "t_wl_sae_ns", "swing_mv", "i_cell_ua", "reads_ok"]
    assert float(values["split_mv"]) == pytest.approx(600, abs=5)
    assert values["reads_ok"] == "3"
