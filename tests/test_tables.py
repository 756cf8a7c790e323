import numpy as np
import pytest

from gulf_sense import raw, tables


# GM/ID

def test_gm_over_id_of_exponential_curve():
    vgs = np.linspace(0.1, 0.5, 201)
    slope = 1.5 * 0.02585
    current = 1e-9 * np.exp(vgs / slope)
    ratio = tables.gm_over_id(vgs, current)
    assert ratio[100] == pytest.approx(1 / slope, rel=1e-3)


def test_gm_over_id_of_square_law_curve():
    vgs = np.linspace(0.6, 1.8, 241)
    current = 1e-4 * (vgs - 0.45) ** 2
    ratio = tables.gm_over_id(vgs, current)
    middle = 120
    assert ratio[middle] == pytest.approx(2 / (vgs[middle] - 0.45), rel=1e-3)


def test_gm_over_id_takes_pfet_current_as_magnitude():
    vgs = np.linspace(0.6, 1.8, 121)
    current = -1e-4 * (vgs - 0.45) ** 2
    assert tables.gm_over_id(vgs, current)[60] > 0


def test_gm_over_id_refuses_falling_sweep_and_zero_current():
    vgs = np.linspace(1.8, 0.6, 50)
    with pytest.raises(tables.TablesError):
        tables.gm_over_id(vgs, np.ones(50))
    with pytest.raises(tables.TablesError):
        tables.gm_over_id(np.linspace(0, 1, 50), np.zeros(50))


# THRESHOLD

def test_threshold_of_synthetic_curve():
    vgs = np.arange(0, 1.2, 0.002)
    slope = 1.4 * 0.02585
    current = 1e-7 * np.exp((vgs - 0.512) / slope)
    assert tables.threshold(vgs, current, 1e-7) == pytest.approx(0.512, abs=1e-4)
    assert tables.threshold(vgs, current, 2e-7) == pytest.approx(0.512 + slope * np.log(2), abs=1e-4)


def test_threshold_outside_sweep_raises():
    vgs = np.linspace(0, 0.3, 31)
    current = 1e-12 * np.exp(vgs / 0.04)
    with pytest.raises(tables.TablesError):
        tables.threshold(vgs, current, 1e-3)
    with pytest.raises(tables.TablesError):
        tables.threshold(vgs, current, 1e-15)


def test_sigma_and_avt():
    draws = np.array([0.5, 0.52, 0.48, 0.51, 0.49])
    sigma, avt = tables.sigma_and_avt(draws, 2, 0.5)
    assert sigma == pytest.approx(np.std(draws, ddof=1) * 1e3)
    assert avt == pytest.approx(sigma)
    sigma, avt = tables.sigma_and_avt(draws, 1, 0.25)
    assert avt == pytest.approx(sigma / 2)


def test_delay_figure():
    assert tables.delay_ps(1e-15, 1e-4)[()] == pytest.approx(9.0)
    assert tables.delay_ps(2e-15, -1e-4)[()] == pytest.approx(18.0)


# NGSPICE OUTPUT

def test_missing_sweep_output_raises(tmp_path):
    with pytest.raises(raw.RawError):
        raw.read_last(tmp_path / "sweep.raw")


def test_garbled_sweep_output_raises(tmp_path):
    path = tmp_path / "sweep.raw"
    path.write_bytes(b"Title: cut\nPlotname: DC transfer characteristic\nFlags: real\n"
                     b"No. Variables: 2\nNo. Points: 10\nVariables:\n\t0\tv(g)\tvoltage\n"
                     b"\t1\ti(va0)\tcurrent\nBinary:\n" + b"\0" * 40)
    with pytest.raises(raw.RawError):
        raw.read_last(path)


def test_missing_vector_raises():
    plot = raw.Plot("t", "dc", ["v(g)"], {"v(g)": np.linspace(0, 1, 5)})
    with pytest.raises(tables.TablesError):
        tables.gmid_rows("nfet_01v8", [(1, 0.15)], plot)


def test_non_finite_vector_raises():
    values = np.linspace(0, 1, 5)
    values[2] = np.nan
    plot = raw.Plot("t", "dc", ["v(g)"], {"v(g)": values})
    with pytest.raises(tables.TablesError):
        tables.vector(plot, "v(g)")


def test_gmid_rows_from_synthetic_plot():
    vgs = -np.arange(0, 1.8001, 0.005)
    current = 1e-4 * np.maximum(-vgs - 0.4, 0) ** 2 + 1e-9 * np.exp(-vgs / 0.04)
    name = tables.device_name("pfet_01v8", 0)
    data = {"v(g)": vgs, "i(va0)": current, f"@{name}[gds]": np.full(vgs.size, 1e-6),
            f"@{name}[cgg]": np.full(vgs.size, 1e-15), f"@{name}[cdd]": np.full(vgs.size, -0.2e-15),
            f"@{name}[capbd]": np.full(vgs.size, 0.3e-15)}
    rows = tables.gmid_rows("pfet_01v8", [(2, 0.15)], raw.Plot("t", "dc", list(data), data))
    w, l, gate, density, ratio, gain, cgg, cdd, delay = rows[-1]
    assert gate == pytest.approx(1.8)
    assert density == pytest.approx(current[-1] / 2 * 1e6)
    assert cdd == pytest.approx(0.5)
    assert delay == pytest.approx(1.5e-15 * 0.9 / current[-1] * 1e12)
    assert gain == pytest.approx(ratio * current[-1] / 1e-6)


def test_kit_cards_missing_library_raises(tmp_path):
    with pytest.raises(tables.TablesError):
        tables.kit_cards("tt", pdk_root=tmp_path)
