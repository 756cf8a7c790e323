import numpy as np
import pytest

from gulf_sense import energy, macro, raw
from tests import rawfile

VDD = 1.8
STEP = 50e-12
PERIOD = macro.PERIOD_NS * 1e-9
CYCLES = [("write", 0, 0x5555), ("read", 0, 0x5555), ("read", 1, 0xAAAA)]

EXTRACTED = """\
.subckt col_slice4 BL0 BLB0 PRE_B WEN DW0 SAE Q0 VDD VSS
X0 BL0 PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X1 VDD PRE_B BLB0 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X2 BL0 PRE_B BLB0 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X3 Q0 xs0_xsa_hold_qb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
X4 VDD xs0_xsa_outb xs0_xsa_out VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25
X5 xs0_xwd_dw_b DW0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X6 xs0_xsa_tail SAE VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15
Cw4 BL0 VDD 5.5e-16
.ends
"""

SCHEMATIC = """\
.subckt precharge BL BLB PRE_B VDD
XPBL BL PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XPEQ BL PRE_B BLB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
.subckt sense_amp BL BLB PRE_B SAE Q VDD VSS
XPLATOUT OUT OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25
XPDRV Q HOLD_QB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends
.subckt col_slice BL BLB PRE_B WEN DW SAE Q VDD VSS
XPRE BL BLB PRE_B VDD precharge
.ends
"""

TOP = """\
.subckt sram16x16 CLK VDD VSS
Xctrl CLK DONE WL0
+ RWL VDD VSS sram_ctrl
Xarray BL0 BLB0
+ WL0 VDD VSS array16x16
Xreplica RWL RPRE_B SAE DONE VDD VSS replica_sae
Xslice0 BL0 BLB0 VDD VSS col_slice4
.ends
"""


def devices(text):
    return {line.split()[0]: line.split()[1:5] for line in text.splitlines() if line[:1] == "X"}


def test_extracted_devices_move_to_their_blocks():
    moved = devices(energy.split_slices(EXTRACTED))
    assert moved["X0"] == ["BL0", "PRE_B", "VDD_PRECHARGE", "VDD"]
    assert moved["X1"] == ["VDD_PRECHARGE", "PRE_B", "BLB0", "VDD"]
    assert moved["X2"] == ["BL0", "PRE_B", "BLB0", "VDD"]
    assert moved["X3"] == ["Q0", "xs0_xsa_hold_qb", "VDD_QDRIVER", "VDD"]
    assert moved["X4"] == ["VDD_SENSE", "xs0_xsa_outb", "xs0_xsa_out", "VDD"]
    assert moved["X5"] == ["xs0_xwd_dw_b", "DW0", "VDD_WRITE", "VDD"]
    assert moved["X6"] == ["xs0_xsa_tail", "SAE", "VSS", "VSS"]
    assert "Cw4 BL0 VDD 5.5e-16" in energy.split_slices(EXTRACTED)


def test_schematic_devices_move_by_subcircuit():
    moved = devices(energy.split_slices(SCHEMATIC))
    assert moved["XPBL"] == ["BL", "PRE_B", "VDD_PRECHARGE", "VDD"]
    assert moved["XPEQ"] == ["BL", "PRE_B", "BLB", "VDD"]
    assert moved["XPLATOUT"] == ["OUT", "OUTB", "VDD_SENSE", "VDD"]
    assert moved["XPDRV"] == ["Q", "HOLD_QB", "VDD_QDRIVER", "VDD"]
    assert moved["XPRE"] == ["BL", "BLB", "PRE_B", "VDD"]


def test_unknown_or_missing_slice_device_fails():
    with pytest.raises(energy.SplitError, match="no block"):
        energy.split_slices(EXTRACTED.replace("xs0_xwd_dw_b", "net17"))
    with pytest.raises(energy.SplitError, match="no column-slice device"):
        energy.split_slices(EXTRACTED.replace("VDD", "VPWR"))


def test_top_instances_get_their_own_supplies():
    top = energy.split_top(TOP)
    assert "RWL VDD_SEQUENCER VSS sram_ctrl" in top
    assert "WL0 VDD_ARRAY VSS array16x16" in top
    assert "DONE VDD_REPLICA VSS replica_sae" in top
    assert "Xslice0 BL0 BLB0 VDD VSS col_slice4" in top
    with pytest.raises(energy.SplitError, match="Xreplica"):
        energy.split_top(TOP.replace("Xreplica", "Xrep"))


def test_extracted_slice_is_cut_from_the_cells_file():
    cells = "* cells\n.subckt bitcell A B\n.ends\n" + EXTRACTED + ".subckt other\n.ends\n"
    assert energy.extracted_slice(cells) == EXTRACTED
    with pytest.raises(energy.SplitError):
        energy.extracted_slice("* nothing\n")


def test_other_blocks_keep_the_array_replica_and_sequencer():
    blocks = ".subckt array16x16 BL0 VDD VSS\n.ends\n.subckt replica_sae RWL VDD VSS\n.ends\n" \
             ".subckt sram_ctrl CLK VDD VSS\nX1 A VSS VSS VDD VDD Y sky130_fd_sc_hd__inv_1\n.ends\n"
    kit = ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n"
    rest = energy.other_blocks("* cells\n" + kit + blocks + EXTRACTED)
    assert ".subckt array16x16" in rest and ".subckt replica_sae" in rest and ".subckt sram_ctrl" in rest
    assert "sky130_fd_sc_hd__inv_1 A" not in rest and "col_slice4" not in rest
    with pytest.raises(energy.SplitError, match="replica_sae"):
        energy.other_blocks(blocks.replace("replica_sae", "other") + EXTRACTED)


def run(currents, cycles=CYCLES):
    """Constant block currents (A) a read cycle, by block, and 1 mA of sequencer in writes."""
    stop = (macro.FIRST_EDGE_NS + macro.PERIOD_NS * (len(cycles) + 1)) * 1e-9
    time = np.arange(0, stop + STEP / 2, STEP)
    phase = (time - macro.FIRST_EDGE_NS * 1e-9) % (macro.PERIOD_NS * 1e-9)
    vectors = {"time": time, "v(vdd)": np.full_like(time, VDD),
               "v(clk)": np.where((time >= macro.FIRST_EDGE_NS * 1e-9 - STEP / 2) & (phase < PERIOD / 2),
                                  VDD, 0.0)}
    supplies = {net: np.zeros_like(time) for _, net in energy.BLOCKS}
    for index, (operation, _, _) in enumerate(cycles):
        start = (macro.FIRST_EDGE_NS + macro.PERIOD_NS * (index + 1)) * 1e-9
        window = (time > start + STEP / 2) & (time < start + PERIOD - STEP / 2)
        if operation == "write":
            supplies["VDD_SEQUENCER"][window] = -1e-3
            continue
        for net, amps in currents[index].items():
            supplies[net][window] = -amps
    for net, values in supplies.items():
        vectors[f"i({energy._source(net)})"] = values
    return vectors


def split_of(tmp_path, vectors, cycles=CYCLES):
    path = tmp_path / energy.RAW_NAME
    rawfile.write(path, vectors)
    return energy.energies(raw.read_last(path), cycles)


def test_known_energy_of_each_block(tmp_path):
    currents = {1: {"VDD_PRECHARGE": 100e-6, "VDD_SENSE": 20e-6, "VDD": 1e-6},
                2: {"VDD_PRECHARGE": 50e-6, "VDD_QDRIVER": 10e-6}}
    split = split_of(tmp_path, run(currents))
    # 100 uA for one period at 1.8 V, less the two steps of the edges
    scale = VDD * (PERIOD - 2 * STEP)
    assert split["precharge and bitlines"] == pytest.approx([100e-6 * scale, 50e-6 * scale], rel=0.02)
    assert split["sense amplifiers"] == pytest.approx([20e-6 * scale, 0], abs=1e-15)
    assert split["Q drivers"] == pytest.approx([0, 10e-6 * scale], abs=1e-15)
    assert split["wells and wiring"][0] == pytest.approx(1e-6 * scale, rel=0.02)
    assert split["sequencer"] == pytest.approx([0, 0], abs=1e-15)


@pytest.mark.parametrize("hungry", [1, 2])
def test_worst_read_is_picked_in_both_orders(tmp_path, hungry):
    quiet = 3 - hungry
    currents = {hungry: {"VDD_PRECHARGE": 200e-6, "VDD_REPLICA": 30e-6},
                quiet: {"VDD_PRECHARGE": 100e-6, "VDD_REPLICA": 60e-6}}
    printed = energy.report(split_of(tmp_path, run(currents)))
    rows = {line[:24].strip(): line[24:].split() for line in printed.splitlines()[1:-1]}
    picojoules = VDD * PERIOD * 1e12  # one amp for one period
    assert float(rows["precharge and bitlines"][1]) == pytest.approx(200e-6 * picojoules, rel=0.02)
    assert float(rows["replica"][1]) == pytest.approx(30e-6 * picojoules, rel=0.02)
    mean = (200e-6 + 30e-6 + 100e-6 + 60e-6) / 2 * picojoules
    assert float(rows["total"][0]) == pytest.approx(mean, rel=0.02)
    assert printed.splitlines()[-1] == f"reads = 2, worst is read {hungry}"


def test_missing_supply_or_clock_fails(tmp_path):
    vectors = run({1: {}, 2: {}})
    del vectors["i(vreplica)"]
    with pytest.raises(raw.RawError):
        split_of(tmp_path, vectors)
    vectors = run({1: {}, 2: {}})
    vectors["v(clk)"] = np.zeros_like(vectors["time"])
    with pytest.raises(energy.SplitError):
        split_of(tmp_path, vectors)


def test_corner_header_is_taken_from_the_run_deck(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* run at tt\n.include models.spice\n.temp 27\n.include cells.spice\nVDD VDD 0 1.8\n")
    assert energy.corner_header(deck) == ".include models.spice\n.temp 27\n"
    deck.write_text("* run at tt\n.include models.spice\n")
    with pytest.raises(energy.SplitError):
        energy.corner_header(deck)
