import math
import shutil

import numpy as np
import pytest

from gulf_sense import model, raw
from tests import rawfile

VDD = 1.8
STEP = 1e-12


def ramp(time, start, level_from, level_to, duration=50e-12):
    return np.interp(time, [start, start + duration], [level_from, level_to])


def write_read(tmp_path, vectors, name="test.raw"):
    path = tmp_path / name
    rawfile.write(path, vectors)
    return raw.read_last(path)


# LATCH PARAMETERS

def latch_delays(tau, dv_out, t_q, splits=model.SLICE_SPLITS_MV):
    return [(t_q + tau * max(0.0, math.log(dv_out / split))) * 1e-9 for split in splits]


def test_latch_parameters_known_answer():
    figures = model.latch_parameters(model.SLICE_SPLITS_MV, latch_delays(0.02, 300.0, 0.5))
    assert figures["tau_ns"] == pytest.approx(0.02, rel=1e-6)
    assert figures["dv_out_mv"] == pytest.approx(300.0, rel=1e-6)
    assert figures["t_q_ns"] == pytest.approx(0.5, rel=1e-9)


def test_latch_parameters_refuse_a_delay_that_grows_with_the_split():
    delays = latch_delays(0.02, 300.0, 0.5)
    with pytest.raises(model.BenchError):
        model.latch_parameters(model.SLICE_SPLITS_MV, delays[2::-1] + delays[3:])


def test_latch_parameters_refuse_too_few_splits():
    with pytest.raises(model.BenchError):
        model.latch_parameters((20.0, 1000.0), (0.6e-9, 0.5e-9))


# SLICE DELAYS

def slice_vectors(rise_delays, fall_delays):
    """SAE fires 2.3 ns into each 10 ns read; Q0 to Q3 follow with their own delays."""
    time = np.arange(0, 30e-9 + STEP / 2, STEP)
    sae = np.zeros_like(time)
    for start in (0.0, 10e-9, 20e-9):
        sae = np.maximum(sae, ramp(time, start + 2.3e-9 - 25e-12, 0, VDD) - ramp(time, start + 6e-9, 0, VDD))
    vectors = {"time": time, "v(vdd)": np.full_like(time, VDD), "v(sae)": sae}
    for index, (rise, fall) in enumerate(zip(rise_delays, fall_delays)):
        # reads 0 and 2 give 0, read 1 gives 1
        q = ramp(time, 12.3e-9 + rise - 25e-12, 0, VDD) - ramp(time, 22.3e-9 + fall - 25e-12, 0, VDD)
        vectors[f"v(q{index})"] = q
    return vectors


@pytest.mark.parametrize("rising_slower", [True, False])
def test_slice_delays_take_the_later_edge(tmp_path, rising_slower):
    slow, fast = [0.6e-9, 0.55e-9, 0.52e-9, 0.5e-9], [0.4e-9] * 4
    rise, fall = (slow, fast) if rising_slower else (fast, slow)
    delays = model.slice_delays(write_read(tmp_path, slice_vectors(rise, fall)))
    assert delays == pytest.approx(slow, abs=2e-12)


def test_slice_delays_fail_on_a_wrong_read(tmp_path):
    vectors = slice_vectors([0.5e-9] * 4, [0.5e-9] * 4)
    vectors["v(q2)"] = np.zeros_like(vectors["time"])
    with pytest.raises(model.BenchError):
        model.slice_delays(write_read(tmp_path, vectors))


# COLUMN FIGURES

def test_fall_rate_known_answer():
    time = np.arange(0, 2e-9, STEP)
    # a 30 mV coupling bump, then a fall at 5 V/ns that slows down near the bottom
    line = VDD + 0.03 * np.clip(time / 0.2e-9, 0, 1)
    line = np.where(time > 0.3e-9, VDD + 0.03 - 5e9 * (time - 0.3e-9), line)
    line = np.maximum(line, 0.2 + 0.0 * line)
    rate = model.fall_rate(time, line, 0.0, 1.5e-9)
    assert rate == pytest.approx(5e9, rel=0.01)


def test_fall_rate_fails_on_a_flat_line():
    time = np.arange(0, 2e-9, STEP)
    with pytest.raises(model.BenchError):
        model.fall_rate(time, np.full_like(time, VDD), 0.0, 1.5e-9)


def test_replica_figures_known_answer():
    time = np.arange(0, 3e-9, STEP)
    wordline = ramp(time, 1.0e-9 - 25e-12, 0, VDD)
    rwl = ramp(time, 0.95e-9 - 25e-12, 0, VDD)
    # RBL falls at 10 V/ns from RWL, crosses 0.9 V at 1.04 ns; SAE 0.2 ns later
    rbl = np.clip(VDD - 10e9 * (time - 0.95e-9), 0, VDD)
    sae = ramp(time, 1.24e-9 - 25e-12, 0, VDD)
    bitline = np.clip(VDD - 4e9 * (time - 1.0e-9), 0, VDD)
    figures = model.replica_figures(time, VDD, 0.9, wordline, rwl, sae, rbl, bitline, 0.5e-9, 2.5e-9)
    assert figures["t_wl_sae"] == pytest.approx(0.24e-9, abs=2e-12)
    assert figures["t_rwl_sae"] == pytest.approx(0.29e-9, abs=2e-12)
    assert figures["t_driver"] == pytest.approx(0.2e-9, abs=2e-12)
    assert figures["replica_rate"] == pytest.approx(10e9, rel=0.01)
    assert figures["bitline_rate"] == pytest.approx(4e9, rel=0.01)


def test_trip_point_known_answer():
    rwl = np.linspace(0, 1.6, 1601)
    rbl = np.clip(VDD - 1.5 * np.clip(rwl - 0.6, 0, None) * 2, 0.3, VDD)
    det = VDD / (1 + np.exp((rbl - 0.85) / 0.02))
    plot = {"v(vdd)": np.full_like(rwl, VDD), "v(xreplica.rbl)": rbl, "v(xreplica.det)": det}
    assert model.trip_point(plot) == pytest.approx(0.85, abs=2e-3)


def test_trip_point_fails_without_a_crossing():
    rwl = np.linspace(0, 1.6, 1601)
    plot = {"v(vdd)": np.full_like(rwl, VDD), "v(xreplica.rbl)": np.full_like(rwl, VDD),
            "v(xreplica.det)": np.zeros_like(rwl)}
    with pytest.raises(model.BenchError):
        model.trip_point(plot)


def test_replica_cells_counts_the_active_ones(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / model.REPLICA_NETLIST).write_text(
        "XR0 RBL RWL VDD VSS replica_cell\nXR1 RBL RWL VDD VSS replica_cell\nXR2 RBL VSS VDD VSS replica_cell\n")
    assert model.replica_cells(tmp_path) == 2
    (tmp_path / model.REPLICA_NETLIST).write_text("XR2 RBL VSS VDD VSS replica_cell\n")
    with pytest.raises(model.BenchError):
        model.replica_cells(tmp_path)


# SEQUENCER AND REFERENCE

def clock_edges(count, stop_ns):
    time = np.arange(0, stop_ns * 1e-9, 2 * STEP)
    edges = [(model.FIRST_EDGE_NS + model.PERIOD_NS * n) * 1e-9 for n in range(count)]
    clock = sum(ramp(time, edge - 25e-12, 0, VDD) - ramp(time, edge + 5e-9, 0, VDD) for edge in edges)
    return time, edges, clock


@pytest.mark.parametrize("first_slower", [True, False])
def test_clk_to_lines_take_the_later_read(tmp_path, first_slower):
    time, edges, clock = clock_edges(len(model.CTRL_CYCLES), model.CTRL_STOP_NS)
    delays = (0.40e-9, 0.30e-9) if first_slower else (0.30e-9, 0.40e-9)
    vectors = {"time": time, "v(vdd)": np.full_like(time, VDD), "v(clk)": clock,
               "v(rwl)": sum(ramp(time, edge + 0.25e-9 - 25e-12, 0, VDD) - ramp(time, edge + 1e-9, 0, VDD)
                             for edge in edges)}
    for word, edge, delay in zip(model.READ_WORDS, edges, delays):
        vectors[f"v(wl{word})"] = ramp(time, edge + delay - 25e-12, 0, VDD) - ramp(time, edge + 1e-9, 0, VDD)
    wordline, replica = model.clk_to_lines(write_read(tmp_path, vectors))
    assert wordline == pytest.approx(0.40e-9, abs=3e-12)
    assert replica == pytest.approx(0.25e-9, abs=3e-12)


def macro_vectors(bit_delays, second=None):
    """Two write cycles, then Q settles in the first read and moves in the second."""
    time, edges, clock = clock_edges(len(model.MACRO_CYCLES), model.MACRO_STOP_NS)
    vectors = {"time": time, "v(vdd)": np.full_like(time, VDD), "v(clk)": clock}
    first_word = model.stored(model.READ_WORDS[0])
    second_word = model.stored(model.READ_WORDS[1]) if second is None else second
    for bit in range(model.BITS):
        first = VDD * ((first_word >> bit) & 1)
        last = VDD * ((second_word >> bit) & 1)
        level = ramp(time, edges[2] + 0.8e-9, 0.9, first)
        level = level + ramp(time, edges[3] + bit_delays[bit] - 25e-12, 0, last - first)
        vectors[f"v(q{bit})"] = level
    return vectors


@pytest.mark.parametrize("slow_bit", [0, 15])
def test_reference_access_takes_the_last_bit(tmp_path, slow_bit):
    delays = [1.0e-9] * model.BITS
    delays[slow_bit] = 1.3e-9
    access = model.reference_access(write_read(tmp_path, macro_vectors(delays)))
    assert access == pytest.approx(1.3e-9, abs=3e-12)


def test_reference_access_fails_on_a_wrong_word(tmp_path):
    vectors = macro_vectors([1.0e-9] * model.BITS, second=model.stored(model.READ_WORDS[1]) ^ 0x0010)
    with pytest.raises(model.BenchError):
        model.reference_access(write_read(tmp_path, vectors))


def test_access_error_known_answer():
    assert model.access_error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert model.access_error_pct(0.9, 1.0) == pytest.approx(10.0)
    with pytest.raises(model.BenchError):
        model.access_error_pct(1.0, 0.0)


# RUNS

def test_missing_raw_fails(tmp_path):
    with pytest.raises(model.BenchError):
        model._read(tmp_path / "none.raw")


def test_cut_raw_fails(tmp_path):
    time = np.arange(0, 1e-9, STEP)
    path = tmp_path / "cut.raw"
    rawfile.write(path, {"time": time, "v(vdd)": np.full_like(time, VDD)})
    path.write_bytes(path.read_bytes()[:-100])
    with pytest.raises(model.BenchError):
        model._read(path)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_ngspice_error_fails(tmp_path):
    deck = "garbled\nR1 a 0 1k\nX1 a b no_such_cell\n.control\ntran 1n 10n\nwrite x.raw\n.endc\n.end\n"
    with pytest.raises(model.BenchError):
        model.run_ngspice(tmp_path, "garbled", deck)


def test_bench_needs_signoff(monkeypatch):
    for name in ("DIR", "HEADER", "NETLIST", "VDD"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    assert model.main(["bench"]) == 1


# MODEL IN ICARUS

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")

PARAMETERS = {"VDD": 1.8, "T_CLK_WL": 0.4, "T_CLK_RWL": 0.35, "I_CELL": 100.0, "C_BL": 20.0,
              "C_RBL": 20.0, "K_REPLICA": 2.0, "V_TRIP": 0.8, "T_DRIVER": 0.2, "TAU": 0.02,
              "DV_OUT": 0.3, "T_Q": 0.5}


@needs_icarus
def test_model_access_known_answer(tmp_path):
    printed = model.run_model(model.Path.cwd(), tmp_path, PARAMETERS)
    replica = 20.0 * (1.8 - 0.8) / (2 * 100.0) + 0.2
    assert printed["model_access_ns"] == pytest.approx(0.35 + replica + 0.5, abs=2e-3)
    # WL rises 50 ps after RWL, so the cell pulls for 0.25 ns: 100 uA x 0.25 ns / 20 fF
    assert printed["model_split_mv"] == pytest.approx(1250.0, abs=1.0)


@needs_icarus
def test_model_latch_time_at_a_small_split(tmp_path):
    # 100 uA x 0.25 ns / 250 fF = 100 mV, a third of DV_OUT
    quiet = dict(PARAMETERS, C_BL=250.0, OFFSET_MEAN=0.0, OFFSET_SIGMA=0.0)
    printed = model.run_model(model.Path.cwd(), tmp_path, quiet)
    replica = 20.0 * (1.8 - 0.8) / (2 * 100.0) + 0.2
    latch = 0.02 * math.log(3.0)
    assert printed["model_split_mv"] == pytest.approx(100.0, abs=0.5)
    assert printed["model_access_ns"] == pytest.approx(0.35 + replica + 0.5 + latch, abs=2e-3)


@needs_icarus
def test_model_compile_failure_fails(tmp_path):
    root = tmp_path / "root"
    for name in model.MODEL_SOURCES:
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(model.Path.cwd() / name, root / name)
    (root / "model/sram16x16_rn.sv").write_text("module garbled(;\n")
    with pytest.raises(model.BenchError):
        model.run_model(root, tmp_path / "run", PARAMETERS)


# SAE TO Q PATH

PATH_DELAYS = {"latch": 200e-12, "sensing": 60e-12, "gate": 40e-12, "sr_latch": 90e-12, "q_driver": 70e-12}


def path_signals(expected, delays=PATH_DELAYS, fire=2e-9):
    """One read with SAE at 50 % at fire and each stage 50 % after the one before."""
    time = np.arange(0, fire + 2e-9 + STEP / 2, STEP)
    width = 40e-12

    def edge(at, rising):
        level = ramp(time, at - width / 2, 0, VDD, width)
        return level if rising else VDD - level

    signals = {"sae": edge(fire, True), "sae_b": edge(fire + 30e-12, False)}
    losing, winning = ("outb", "out") if expected else ("out", "outb")
    at = fire + delays["latch"]
    signals[losing] = edge(at, False)
    signals[winning] = np.full_like(time, VDD)
    sensing = "outb_low" if expected else "out_low"
    at += delays["sensing"]
    signals[sensing] = edge(at, True)
    signals["out_low" if expected else "outb_low"] = np.zeros_like(time)
    gate, other = ("set_b", "reset_b") if expected else ("reset_b", "set_b")
    at += delays["gate"]
    signals[gate] = edge(at, False)
    signals[other] = np.full_like(time, VDD)
    at += delays["sr_latch"]
    signals["hold_qb"] = edge(at, not expected)
    at += delays["q_driver"]
    signals["q"] = edge(at, bool(expected))
    return time, signals


@pytest.mark.parametrize("expected", [1, 0])
def test_sae_q_terms_known_answer(expected):
    time, signals = path_signals(expected)
    terms = model.sae_q_terms(time, VDD, signals, 1e-9, 4e-9, expected)
    for name, delay in PATH_DELAYS.items():
        assert terms[name] == pytest.approx(delay, abs=1e-12)
    assert terms["sae_q"] == pytest.approx(sum(PATH_DELAYS.values()), abs=1e-12)
    assert terms["sae_b"] == pytest.approx(30e-12, abs=1e-12)
    assert terms["sae_rise"] == pytest.approx(0.8 * 40e-12, abs=1e-12)


def test_sae_q_terms_follow_the_read_of_a_one_not_its_mirror():
    time, signals = path_signals(1, {**PATH_DELAYS, "latch": 300e-12, "sensing": 20e-12})
    terms = model.sae_q_terms(time, VDD, signals, 1e-9, 4e-9, 1)
    assert terms["latch"] == pytest.approx(300e-12, abs=1e-12)
    assert terms["sensing"] == pytest.approx(20e-12, abs=1e-12)
    with pytest.raises(model.BenchError):
        model.sae_q_terms(time, VDD, signals, 1e-9, 4e-9, 0)


def test_sae_q_terms_fail_without_a_node():
    time, signals = path_signals(0)
    del signals["hold_qb"]
    with pytest.raises(model.BenchError):
        model.sae_q_terms(time, VDD, signals, 1e-9, 4e-9, 0)


def test_sae_q_terms_fail_when_q_stays():
    time, signals = path_signals(0)
    signals["q"] = np.full_like(time, VDD)
    with pytest.raises(model.BenchError):
        model.sae_q_terms(time, VDD, signals, 1e-9, 4e-9, 0)


def test_sae_q_terms_refuse_an_unknown_read():
    time, signals = path_signals(1)
    with pytest.raises(model.BenchError):
        model.sae_q_terms(time, VDD, signals, 1e-9, 4e-9, 2)


def column_path_vectors():
    """The column bench's read of 1 (SAE at 7 ns) and read of 0 (SAE at 12 ns) on slice 0."""
    time_one, one = path_signals(1, fire=7e-9)
    time_zero, zero = path_signals(0, delays={**PATH_DELAYS, "q_driver": 110e-12}, fire=12e-9)
    time = np.arange(0, 13.6e-9 + STEP / 2, STEP)
    vectors = {"time": time, "v(vdd)": np.full_like(time, VDD)}
    for name in one:
        joined = np.where(time < 11e-9, np.interp(time, time_one, one[name]),
                          np.interp(time, time_zero, zero[name]))
        key = {"sae": "v(sae)", "q": "v(q0)"}.get(name, f"v(xslice.xs0_xsa_{name})")
        vectors[key] = joined
    return vectors


def test_column_path_reads_both_edges(tmp_path):
    reads = model.column_path(write_read(tmp_path, column_path_vectors()), "xslice.xs0_xsa_")
    assert reads[1]["q_driver"] == pytest.approx(70e-12, abs=1e-12)
    assert reads[0]["q_driver"] == pytest.approx(110e-12, abs=1e-12)
    assert reads[0]["sae_q"] == pytest.approx(sum(PATH_DELAYS.values()) + 40e-12, abs=1e-12)


def test_column_path_fails_without_a_saved_node(tmp_path):
    vectors = column_path_vectors()
    del vectors["v(xslice.xs0_xsa_set_b)"]
    with pytest.raises((model.BenchError, raw.RawError)):
        model.column_path(write_read(tmp_path, vectors), "xslice.xs0_xsa_")


# CELL SOURCES

CELLS_FILE = """* The cells of bench model
* col_slice4, extracted by Magic
.subckt col_slice4 BL0 VDD VSS
.ends
* array16x16
* comment of the schematic file
.subckt array16x16 BL0 WL0 VDD VSS
.ends array16x16
* replica_sae, extracted by Magic
.subckt replica_sae RWL RPRE_B SAE DONE VDD VSS
.ends
"""


def test_cell_sources_name_each_definition():
    sources = model.cell_sources(CELLS_FILE, model.DRAWN_BLOCKS)
    assert sources == {"array16x16": "array16x16", "replica_sae": "replica_sae, extracted by Magic",
                       "col_slice4": "col_slice4, extracted by Magic"}


def test_cell_sources_fail_on_a_missing_cell():
    with pytest.raises(model.BenchError, match="defines no replica_sae"):
        model.cell_sources(CELLS_FILE.replace(".subckt replica_sae", ".subckt other"), model.DRAWN_BLOCKS)


def test_cell_sources_fail_without_a_heading():
    with pytest.raises(model.BenchError, match="no heading"):
        model.cell_sources(".subckt array16x16 A\n.ends\n", ["array16x16"])
