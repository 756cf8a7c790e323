import numpy as np
import pytest

from gulf_sense import raw, setup
from tests import rawfile

VDD = 1.62
TIME = np.arange(0, 110e-9 + 1e-13, 5e-12)
EDGE = 50e-12
CLOCK = 10e-9 * np.arange(1, 11)
SETUP = 2.5e-9
HOLD = 1.0e-9


def step(levels):
    """A level through time from (time, 0 or 1) pairs, 50 % points at the given times."""
    points, values = [0.0], [levels[0][1] * VDD]
    for when, level in levels[1:]:
        points += [when - EDGE / 2, when + EDGE / 2]
        values += [values[-1], level * VDD]
    points.append(TIME[-1])
    values.append(values[-1])
    return np.interp(TIME, points, values)


def pulse(rise, fall, high=VDD):
    points = [0, rise - EDGE / 2, rise + EDGE / 2, fall - EDGE / 2, fall + EDGE / 2, TIME[-1]]
    return np.interp(TIME, points, [0, 0, high, high, 0, 0])


def vectors(delays=None, glitches=(), dw_levels=None, setup_time=SETUP, hold_time=HOLD):
    """A clean run of the bench's ten accesses: lines rise 0.5 ns after each edge."""
    delays = delays or {}
    data = {"time": TIME, "v(vdd)": np.full_like(TIME, VDD)}
    data["v(clk)"] = step([(0, 0)] + [(when, level) for edge in CLOCK
                                      for when, level in ((edge, 1), (edge + 5e-9, 0))])
    wordlines = np.zeros((setup.ROWS, len(TIME)))
    rwl = np.zeros_like(TIME)
    wen = np.zeros_like(TIME)
    dw = [(0, 0)]
    for index, (edge, (address, write, level)) in enumerate(zip(CLOCK, setup.ACCESSES)):
        rise = edge + 0.5e-9 + delays.get(index, 0.0)
        wordlines[address] = np.maximum(wordlines[address], pulse(rise, edge + 5.2e-9))
        if write:
            wen = np.maximum(wen, pulse(edge + 0.5e-9, edge + 5.2e-9))
            dw.append((edge - 1.5e-9, level))
        else:
            rwl = np.maximum(rwl, pulse(edge + 0.5e-9 + delays.get(index, 0.0), edge + 1.2e-9))
    for row, index, height in glitches:
        start = CLOCK[index] + 5.5e-9
        wordlines[row] = np.maximum(wordlines[row], pulse(start, start + 0.2e-9, height * VDD))
    for row in range(setup.ROWS):
        data[f"v(wl{row})"] = wordlines[row]
    data["v(rwl)"] = rwl
    data["v(wen)"] = wen
    # inputs move at the setup and hold times around every edge after the first
    moving = [(0, 0)]
    for edge in CLOCK[1:]:
        moving += [(edge - setup_time, 1), (edge + hold_time, 0)]
    for name in setup.INPUTS:
        data[f"v({name})"] = step(moving)
    for name in setup.DATA_OUTPUTS:
        data[f"v({name})"] = step(dw_levels or dw)
    return data


def figures(tmp_path, **changes):
    path = tmp_path / setup.RAW_NAME
    rawfile.write(path, vectors(**changes))
    return setup.figures(raw.read_last(path))


def test_clean_run(tmp_path):
    values = figures(tmp_path)
    assert values["glitch_pct"] == pytest.approx(0, abs=0.01)
    assert values["wl_late_ps"] == pytest.approx(0, abs=1)
    assert values["accesses_ok"] == 10
    assert values["setup_ns"] == pytest.approx(2.5, abs=0.005)
    assert values["hold_ns"] == pytest.approx(1.0, abs=0.005)


def test_late_wordline_against_the_reference(tmp_path):
    assert figures(tmp_path, delays={3: 150e-12})["wl_late_ps"] == pytest.approx(150, abs=2)
    # a late reference makes the others early
    assert figures(tmp_path, delays={0: 150e-12})["wl_late_ps"] == pytest.approx(-150, abs=2)


def test_latest_access_in_both_orders(tmp_path):
    first = figures(tmp_path, delays={2: 80e-12, 6: 200e-12})
    second = figures(tmp_path, delays={2: 200e-12, 6: 80e-12})
    for values in (first, second):
        assert values["wl_late_ps"] == pytest.approx(200, abs=2)


def test_highest_glitch_in_both_orders(tmp_path):
    # rows that the access after the glitch does not select
    first = figures(tmp_path, glitches=((7, 1, 0.3), (3, 5, 0.12)))
    second = figures(tmp_path, glitches=((7, 1, 0.12), (3, 5, 0.3)))
    for values in (first, second):
        assert values["glitch_pct"] == pytest.approx(30, abs=0.5)


def test_write_data_that_moves_under_wen_is_counted(tmp_path):
    levels = [(0, 0), (CLOCK[2] - 1.5e-9, 1), (CLOCK[2] + 2e-9, 0)]
    assert figures(tmp_path, dw_levels=levels)["accesses_ok"] < 10


def test_wider_input_timing_is_reported(tmp_path):
    values = figures(tmp_path, setup_time=3.0e-9, hold_time=0.4e-9)
    assert values["setup_ns"] == pytest.approx(3.0, abs=0.005)
    assert values["hold_ns"] == pytest.approx(0.4, abs=0.005)


def test_period_follows_the_clock(tmp_path):
    # the clean run at twice the speed: a 5 ns cycle with every time halved
    data = vectors(glitches=((7, 1, 0.3),))
    data["time"] = TIME / 2
    path = tmp_path / setup.RAW_NAME
    rawfile.write(path, data)
    values = setup.figures(raw.read_last(path))
    assert values["accesses_ok"] == 10
    assert values["glitch_pct"] == pytest.approx(30, abs=0.5)
    assert values["setup_ns"] == pytest.approx(1.25, abs=0.005)
    assert values["hold_ns"] == pytest.approx(0.5, abs=0.005)


def test_missing_edges_fail(tmp_path):
    path = tmp_path / setup.RAW_NAME
    data = vectors()
    data["v(clk)"] = np.where(TIME < 55e-9, data["v(clk)"], 0.0)
    rawfile.write(path, data)
    with pytest.raises(setup.BenchError):
        setup.figures(raw.read_last(path))


def test_silent_reference_fails(tmp_path):
    path = tmp_path / setup.RAW_NAME
    data = vectors()
    data["v(wl0)"] = np.where(TIME < 16e-9, 0.0, data["v(wl0)"])
    rawfile.write(path, data)
    with pytest.raises(setup.BenchError):
        setup.figures(raw.read_last(path))


def test_missing_raw_or_vector_fails(tmp_path):
    assert setup.main(["post", str(tmp_path)]) == 1
    data = vectors()
    del data["v(wl9)"]
    rawfile.write(tmp_path / setup.RAW_NAME, data)
    assert setup.main(["post", str(tmp_path)]) == 1


def test_post_prints_figures(tmp_path, capsys):
    rawfile.write(tmp_path / setup.RAW_NAME, vectors())
    assert setup.main(["post", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed) == ["glitch_pct", "wl_late_ps", "accesses_ok", "setup_ns", "hold_ns"]
    assert printed["accesses_ok"] == "10"
