import numpy as np
import pytest

from gulf_sense import raw, snm

SWEEP = np.linspace(0, 1, 2001)


def inverter(low, trip=0.5, high=1.0, width=0.002):
    return np.interp(SWEEP, [0, trip - width, trip + width, 1], [high, high, low, low])


def test_symmetric_butterfly():
    curve = inverter(0.2)
    assert snm.read_snm(SWEEP, curve, curve) == pytest.approx(0.3, abs=0.005)


def test_ideal_inverters_give_half_supply():
    curve = inverter(0.0)
    assert snm.read_snm(SWEEP, curve, curve) == pytest.approx(0.5, abs=0.005)


def test_unequal_halves_take_smaller_lobe_in_both_orders():
    left, right = inverter(0.2), inverter(0.1)
    first = snm.lobes(SWEEP, left, right)
    assert sorted(first) == pytest.approx([0.3, 0.4], abs=0.005)
    assert snm.read_snm(SWEEP, left, right) == pytest.approx(0.3, abs=0.005)
    assert snm.read_snm(SWEEP, right, left) == pytest.approx(0.3, abs=0.005)


def test_shifted_trip_point():
    left, right = inverter(0.0, trip=0.4), inverter(0.0, trip=0.4)
    assert snm.read_snm(SWEEP, left, right) == pytest.approx(0.4, abs=0.005)


def test_far_trip_points_leave_a_small_lobe():
    left, right = inverter(0.0, trip=0.2), inverter(0.0, trip=0.8)
    assert sorted(snm.lobes(SWEEP, left, right)) == pytest.approx([0.2, 0.8], abs=0.005)


def test_lost_state_is_not_positive():
    curve = inverter(0.6)
    assert snm.read_snm(SWEEP, curve, curve) <= 0.001


def test_bad_curves_raise():
    with pytest.raises(snm.SnmError):
        snm.read_snm(SWEEP, inverter(0.2)[:-1], inverter(0.2))
    with pytest.raises(snm.SnmError):
        snm.read_snm(SWEEP[::-1], inverter(0.2), inverter(0.2))
    broken = inverter(0.2)
    broken[5] = np.nan
    with pytest.raises(snm.SnmError):
        snm.read_snm(SWEEP, broken, inverter(0.2))


def test_missing_raw_file_fails(tmp_path, monkeypatch):
    with pytest.raises(raw.RawError):
        snm.from_raw(tmp_path / "snm.raw")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert snm.main(["post"]) == 1


def test_cut_raw_file_fails(tmp_path, monkeypatch):
    (tmp_path / "snm.raw").write_bytes(
        b"Title: snm\nPlotname: DC transfer characteristic\nFlags: real\nNo. Variables: 3\n"
        b"No. Points: 100\nVariables:\n\t0\tv(in)\tvoltage\n\t1\tv(left)\tvoltage\n"
        b"\t2\tv(right)\tvoltage\nBinary:\n" + b"\0" * 64)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert snm.main(["post"]) == 1


def test_raw_file_without_curves_fails(tmp_path):
    path = tmp_path / "snm.raw"
    values = np.zeros((3, 2))
    path.write_bytes(b"Title: snm\nPlotname: DC\nFlags: real\nNo. Variables: 2\nNo. Points: 3\n"
                     b"Variables:\n\t0\tv(in)\tvoltage\n\t1\tv(left)\tvoltage\nBinary:\n" + values.tobytes())
    with pytest.raises(raw.RawError):
        snm.from_raw(path)
