import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from gulf_sense import column, raw
from gulf_sense.macro import EDGE_NS, crossings, pwl, value_at

BITS = 16

# STIMULUS
# The macro run writes two words and reads them back, so the second read moves every Q. The
# sequencer run makes the two reads alone. The Icarus bench makes the same accesses.
PERIOD_NS = 10.0
FIRST_EDGE_NS = 3.0
RESET_END_NS = 1.5
INPUT_CHANGE_NS = 2.5
SAMPLE_BEFORE_NS = 0.2  # Q is read this long before CLK falls
READ_WORDS = (0, 1)
EVEN_DATA = 0x5555
ODD_DATA = 0xAAAA
MACRO_CYCLES = tuple(("write", word) for word in READ_WORDS) + tuple(("read", word) for word in READ_WORDS)
CTRL_CYCLES = tuple(("read", word) for word in READ_WORDS)
MACRO_STOP_NS = FIRST_EDGE_NS + PERIOD_NS * (len(MACRO_CYCLES) - 0.5)
CTRL_STOP_NS = FIRST_EDGE_NS + PERIOD_NS * (len(CTRL_CYCLES) - 1) + 2.0

# COLUMN
SLOPE_DROP_V = 0.2  # a line's fall rate is its fastest fall by this much

# SLICE
SLICE_SPLITS_MV = (20.0, 50.0, 125.0, 1000.0)  # one per slice; the last sets t_q
SLICE_READS = ((1, 11.0, 20.0), (0, 21.0, 30.0))  # expected Q and window (ns) of the timed reads

REPLICA_NETLIST = "spice/replica_sae.spice"
DRAWN_BLOCKS = ("array16x16", "replica_sae", "col_slice4")
COLUMN_DECK = "benches/column.sp"
REPLICA_SAVE = ".save v(rwl) v(xreplica.rbl) v(xreplica.det)"
KIT_VERILOG = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
MODEL_SOURCES = ("model/sram16x16_rn_bench.sv", "model/sram16x16_rn.sv", "rtl/sram_ctrl.sv")

ERROR_LINE = re.compile(r"^\s*error\b|simulation\(s\) aborted|timestep too small|singular matrix",
                        re.IGNORECASE | re.MULTILINE)


class BenchError(Exception):
    pass


def stored(word):
    return ODD_DATA if word % 2 else EVEN_DATA


# DECKS

def stimulus(cycles, stop_ns):
    """Sources and kit-buffer drivers for CLK, RST_N, EN, WE, A and D of a list of accesses.

    Inputs move INPUT_CHANGE_NS after each rising edge, while CLK is high, for the next access.
    """
    clock = [(0.0, 0)]
    edge = FIRST_EDGE_NS
    while edge + EDGE_NS < stop_ns:
        clock.append((edge, 1))
        if edge + PERIOD_NS / 2 + EDGE_NS < stop_ns:
            clock.append((edge + PERIOD_NS / 2, 0))
        edge += PERIOD_NS
    levels = {"CLK": clock, "RST_N": [(0.0, 0), (RESET_END_NS, 1)], "EN": [(0.0, 1)]}
    names = ["WE"] + [f"A{bit}" for bit in range(4)] + [f"D{bit}" for bit in range(BITS)]
    for name in names:
        levels[name] = []
    data = 0
    for index, (operation, word) in enumerate(cycles):
        when = 0.0 if index == 0 else FIRST_EDGE_NS + PERIOD_NS * (index - 1) + INPUT_CHANGE_NS
        if operation == "write":
            data = stored(word)
        levels["WE"].append((when, int(operation == "write")))
        for bit in range(4):
            levels[f"A{bit}"].append((when, (word >> bit) & 1))
        for bit in range(BITS):
            levels[f"D{bit}"].append((when, (data >> bit) & 1))
    lines = ["* STIMULUS"]
    for name, changes in levels.items():
        lines.append(f"V{name}_S {name}_S VSS PWL({pwl(changes, stop_ns)})")
        lines.append(f"XDRIVE_{name} {name}_S VSS VSS VBENCH VBENCH {name} sky130_fd_sc_hd__buf_2")
    return lines


def wire_loads(root):
    """The macro's own wire capacitors on the sequencer's nets, from its typed-out netlist.

    The slice outputs Q are left out, because the sequencer run has no slices to drive them.
    """
    lines = ["* WIRE LOADS OF THE MACRO"]
    for line in (root / "spice/sram16x16.spice").read_text().splitlines():
        found = re.match(r"^C\w+\s+(\w+)\s+VSS\s+\S+f\s*$", line)
        if found and not re.match(r"^Q\d+$", found.group(1)):
            lines.append(line)
    if len(lines) < 40:
        raise BenchError("spice/sram16x16.spice: fewer wire loads than the sequencer has nets")
    return lines


def column_body(root):
    """benches/column.sp without its title and .end, saving the replica's own nodes too."""
    lines = (root / COLUMN_DECK).read_text().splitlines()
    body = []
    saved = False
    for line in lines[1:]:
        if line.strip().lower() == ".end":
            continue
        if line.strip().lower() == ".control":
            body.append(REPLICA_SAVE)
            saved = True
        body.append(line)
    if not saved:
        raise BenchError(f"{COLUMN_DECK}: no .control section")
    return body


def compose(title, header, netlist, parts):
    lines = [title, f".include {header}", f".include {netlist}"]
    for part in parts:
        lines += part if isinstance(part, list) else [part]
    lines.append(".end")
    return "\n".join(lines) + "\n"


def decks(root, header, netlist):
    """Deck text of each block run, by run name."""
    macro = f".include {root / 'spice/sram16x16.spice'}"
    splits = [f".param split{index}={value / 1e3:g}" for index, value in enumerate(SLICE_SPLITS_MV)]
    return {
        "detector": compose("model: detector trip point", header, netlist,
                            [f".include {root / 'benches/model_detector.sp'}"]),
        "ctrl": compose("model: sequencer CLK to WL", header, netlist,
                        [stimulus(CTRL_CYCLES, CTRL_STOP_NS),
                         wire_loads(root),
                         f".include {root / 'benches/model_ctrl.sp'}"]),
        "column": compose("model: one column read", header, netlist, [column_body(root)]),
        "slice": compose("model: latch delay of col_slice4", header, netlist,
                         [splits, f".include {root / 'benches/model_slice.sp'}"]),
        "macro": compose("model: two reads of the macro", header, netlist,
                         [macro, stimulus(MACRO_CYCLES, MACRO_STOP_NS), f".include {root / 'benches/model_macro.sp'}"]),
    }


def cell_sources(netlist, cells):
    """The heading that signoff's cells file gives each cell, such as "col_slice4, extracted by
    Magic", so that a run shows whether a block is simulated from its layout."""
    sources = {}
    for cell in cells:
        definition = re.search(rf"^\.subckt\s+{re.escape(cell)}\s", netlist, re.MULTILINE | re.IGNORECASE)
        if not definition:
            raise BenchError(f"the cells file defines no {cell}")
        headings = re.findall(rf"^\* ({re.escape(cell)}(?:,[^\n]*)?)$", netlist[:definition.start()], re.MULTILINE)
        if not headings:
            raise BenchError(f"the cells file gives {cell} no heading")
        sources[cell] = headings[-1]
    return sources


# RUNS

def run_ngspice(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", deck.name, "-o", log.name], cwd=folder,
                            stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
    output = log.read_text(errors="replace") if log.exists() else ""
    if result.returncode != 0:
        raise BenchError(f"ngspice {name} exited with {result.returncode}: {result.stderr.strip()[-300:]}")
    found = ERROR_LINE.search(output)
    if found:
        line = output[found.start():output.find("\n", found.start())].strip()
        raise BenchError(f"ngspice {name}: {line} (see {log})")
    return folder


def _read(path):
    try:
        return raw.read_last(path)
    except raw.RawError as error:
        raise BenchError(str(error)) from None


# SEQUENCER AND DETECTOR FIGURES

def clk_to_lines(plot):
    """Latest CLK to WL and CLK to RWL delays (s) of the two reads, at 50 % of VDD."""
    time = plot["time"]
    if time[-1] < FIRST_EDGE_NS * 1e-9 + PERIOD_NS * 1e-9 + 1e-9:
        raise BenchError("the sequencer run stops before the second wordline rises")
    vdd = float(np.median(plot["v(vdd)"]))
    edges = crossings(time, plot["v(clk)"], vdd / 2, rising=True)
    if len(edges) < len(READ_WORDS):
        raise BenchError(f"{len(edges)} rising CLK edges, expected {len(READ_WORDS)}")
    wordline, replica = [], []
    for edge, word in zip(edges, READ_WORDS):
        for name, delays in ((f"v(wl{word})", wordline), ("v(rwl)", replica)):
            rises = crossings(time, plot[name], vdd / 2, rising=True)
            rises = rises[(rises > edge) & (rises < edge + PERIOD_NS * 1e-9)]
            if not len(rises):
                raise BenchError(f"{name} does not rise after the CLK edge at {edge * 1e9:.2f} ns")
            delays.append(rises[0] - edge)
    return max(wordline), max(replica)


def trip_point(plot):
    """RBL level (V) where the detector output crosses VDD/2 in the DC sweep."""
    vdd = float(np.median(plot["v(vdd)"]))
    rbl = plot["v(xreplica.rbl)"]
    det = plot["v(xreplica.det)"]
    if len(rbl) < 10 or rbl.max() < 0.9 * vdd:
        raise BenchError("the detector sweep does not start with RBL near VDD")
    index = np.nonzero((det[:-1] < vdd / 2) & (det[1:] >= vdd / 2))[0]
    if len(index) != 1:
        raise BenchError(f"the detector output crosses VDD/2 {len(index)} times in the sweep")
    i = index[0]
    return float(rbl[i] + (vdd / 2 - det[i]) * (rbl[i + 1] - rbl[i]) / (det[i + 1] - det[i]))


# COLUMN FIGURES

def fall_rate(time, signal, start, stop, drop=SLOPE_DROP_V):
    """Fastest fall (V/s) of a line by drop volts inside a window, from its highest level."""
    window = (time > start) & (time < stop)
    t, v = time[window], signal[window]
    if len(t) < 3:
        raise BenchError(f"no samples between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    peak = int(np.argmax(v))
    t, v = t[peak:], v[peak:]
    top = float(v[0])
    if top - v.min() < 2 * drop:
        raise BenchError(f"the line falls {1e3 * (top - v.min()):.0f} mV, less than {2e3 * drop:g} mV")
    levels = np.arange(top - 0.01, v.min() + drop, -0.01)
    times = np.array([crossings(t, v, level, rising=False)[0] for level in levels])
    steps = int(round(drop / 0.01))
    spans = times[steps:] - times[:-steps]
    if not len(spans) or spans.min() <= 0:
        raise BenchError("the line does not fall monotonically")
    return drop / spans.min()


def replica_figures(time, vdd, v_trip, wordline, rwl, sae, rbl, bitline, start, stop):
    """WL to SAE, the driver delay and the fall rates of the bitline and RBL in one read."""
    rises = crossings(time, wordline, vdd / 2, rising=True)
    rises = rises[(rises > start) & (rises < stop)]
    replica = crossings(time, rwl, vdd / 2, rising=True)
    replica = replica[(replica > start) & (replica < stop)]
    fires = crossings(time, sae, vdd / 2, rising=True)
    fires = fires[(fires > start) & (fires < stop)]
    if not len(rises) or not len(replica) or not len(fires):
        raise BenchError(f"WL, RWL or SAE does not rise between {start * 1e9:g} and {stop * 1e9:g} ns")
    trips = crossings(time, rbl, v_trip, rising=False)
    trips = trips[(trips > replica[0]) & (trips < fires[0])]
    if not len(trips):
        raise BenchError("the replica bitline does not pass the trip point before SAE")
    return {
        "t_wl_sae": fires[0] - rises[0],
        "t_rwl_sae": fires[0] - replica[0],
        "t_driver": fires[0] - trips[0],
        "bitline_rate": fall_rate(time, bitline, rises[0] - 0.1e-9, fires[0], SLOPE_DROP_V),
        "replica_rate": fall_rate(time, rbl, replica[0] - 0.1e-9, fires[0], SLOPE_DROP_V),
    }


def replica_cells(root):
    """Active replica cells: replica_cell instances whose wordline is RWL."""
    count = 0
    for line in (root / REPLICA_NETLIST).read_text().splitlines():
        fields = line.split()
        if len(fields) == 6 and fields[0].upper().startswith("X") and fields[5] == "replica_cell" \
                and fields[2].upper() == "RWL":
            count += 1
    if count == 0:
        raise BenchError(f"{REPLICA_NETLIST}: no replica cell on RWL")
    return count


def column_parameters(plot, k_replica, v_trip):
    """I_CELL (uA), C_BL and C_RBL (fF), T_DRIVER and the column's WL to SAE (ns).

    Every figure comes from the read with the latest SAE, the one the column bench reports.
    """
    base = column.figures(plot)
    time = plot["time"]
    vdd = float(np.median(plot["v(vdd)"]))
    reads = []
    for name, expected, start, stop in column.READS:
        bitline = plot["v(blb0)"] if expected else plot["v(bl0)"]
        reads.append(replica_figures(time, vdd, v_trip, plot[name], plot["v(rwl)"], plot["v(sae)"],
                                     plot["v(xreplica.rbl)"], bitline, start * 1e-9, stop * 1e-9))
    worst = max(reads, key=lambda read: read["t_wl_sae"])
    i_cell = base["i_cell_ua"] * 1e-6
    return {
        "i_cell_ua": base["i_cell_ua"],
        "c_bl_ff": i_cell / worst["bitline_rate"] * 1e15,
        "c_rbl_ff": k_replica * i_cell / worst["replica_rate"] * 1e15,
        "t_driver_ns": worst["t_driver"] * 1e9,
        "t_wl_sae_ns": worst["t_wl_sae"] * 1e9,
        "t_rwl_sae_ns": worst["t_rwl_sae"] * 1e9,
        "column_split_mv": base["split_mv"],
    }


# SLICE FIGURES

def slice_delays(plot):
    """SAE to Q delay (s) of each slice, the later of the rising and falling Q."""
    time = plot["time"]
    if time[-1] < SLICE_READS[-1][2] * 1e-9 - 0.1e-9:
        raise BenchError("the slice run stops before the last read ends")
    vdd = float(np.median(plot["v(vdd)"]))
    fires = crossings(time, plot["v(sae)"], vdd / 2, rising=True)
    delays = []
    for index in range(len(SLICE_SPLITS_MV)):
        q = plot[f"v(q{index})"]
        worst = 0.0
        for expected, start, stop in SLICE_READS:
            fire = fires[(fires > start * 1e-9) & (fires < stop * 1e-9)]
            if not len(fire):
                raise BenchError(f"SAE does not rise between {start:g} and {stop:g} ns")
            moves = crossings(time, q, vdd / 2, rising=bool(expected))
            moves = moves[(moves > fire[0]) & (moves < stop * 1e-9)]
            level = value_at(time, q, stop * 1e-9 - 0.2e-9)
            right = level > 0.8 * vdd if expected else level < 0.2 * vdd
            if not len(moves) or not right:
                raise BenchError(f"slice {index} at {SLICE_SPLITS_MV[index]:g} mV does not read {expected} "
                                 f"between {start:g} and {stop:g} ns")
            worst = max(worst, moves[0] - fire[0])
        delays.append(worst)
    return delays


def latch_parameters(splits_mv, delays):
    """TAU (ns), DV_OUT (mV) and T_Q (ns) from SAE to Q delays at rising splits.

    The smaller splits give the slope of delay against ln(split), the largest gives T_Q, and
    DV_OUT is the split where the logarithmic line meets T_Q.
    """
    splits = np.asarray(splits_mv, dtype=float)
    delays = np.asarray(delays, dtype=float) * 1e9
    if splits.size < 3 or splits.size != delays.size or np.any(np.diff(splits) <= 0):
        raise BenchError("need three or more rising splits, one delay each")
    slope, intercept = np.polyfit(np.log(splits[:-1]), delays[:-1], 1)
    tau = -slope
    if not tau > 0:
        raise BenchError(f"the latch delay does not fall with the split (tau {tau:.4f} ns)")
    t_q = float(delays[-1])
    dv_out = math.exp((intercept - t_q) / tau)
    return {"tau_ns": float(tau), "dv_out_mv": dv_out, "t_q_ns": t_q}


# SAE TO Q PATH

# Nodes of one sense amplifier from SAE to Q, for a read of 1 and a read of 0. A read of 1
# pulls BLB and OUTB down and sets the SR latch through HOLD_Q; a read of 0 resets it.
PATH_NODES = {
    1: ("outb", "outb_low", "set_b", "hold_qb"),
    0: ("out", "out_low", "reset_b", "hold_qb"),
}
PATH_TERMS = ("latch", "sensing", "gate", "sr_latch", "q_driver")


def sae_q_terms(time, vdd, signals, start, stop, expected):
    """SAE to Q of one read split at the 50 % points of its stages (s).

    signals maps sae, out, outb, out_low, outb_low, set_b, reset_b, hold_qb and q to waveforms.
    Returns each term of PATH_TERMS, their sum as sae_q, and sae_rise (10 to 90 %) and sae_b
    (SAE to its local inverse) beside them.
    """
    if expected not in PATH_NODES:
        raise BenchError(f"expected read {expected!r}, not 0 or 1")
    missing = [name for name in ("sae", "sae_b", "out", "outb", "out_low", "outb_low", "set_b", "reset_b",
                                 "hold_qb", "q") if name not in signals]
    if missing:
        raise BenchError(f"no waveform for {', '.join(missing)}")

    def first(name, rising, after, level=0.5):
        edges = crossings(time, signals[name], level * vdd, rising)
        edges = edges[(edges > after) & (edges < stop)]
        if not len(edges):
            raise BenchError(f"{name} does not {'rise' if rising else 'fall'} between "
                             f"{after * 1e9:.3f} and {stop * 1e9:.3f} ns")
        return float(edges[0])

    fire = first("sae", True, start)
    rise_start = first("sae", True, start, 0.1)
    rise_end = first("sae", True, rise_start, 0.9)
    output, sensing, gate, hold = PATH_NODES[expected]
    stages = [fire,
              first(output, False, fire),
              None, None, None, None]
    stages[2] = first(sensing, True, stages[1])
    stages[3] = first(gate, False, stages[2])
    # HOLD_QB falls for a 1 and rises for a 0, and Q follows it inverted
    stages[4] = first(hold, not expected, stages[3])
    stages[5] = first("q", bool(expected), stages[4])
    terms = {name: stages[index + 1] - stages[index] for index, name in enumerate(PATH_TERMS)}
    terms["sae_q"] = stages[-1] - fire
    terms["sae_rise"] = rise_end - rise_start
    terms["sae_b"] = first("sae_b", False, start) - fire
    return terms


# REFERENCE

def reference_access(plot):
    """CLK to the last Q (s) in the second read, once both reads have given their words."""
    time = plot["time"]
    if time[-1] < (MACRO_STOP_NS - SAMPLE_BEFORE_NS) * 1e-9:
        raise BenchError("the macro run stops before the second read ends")
    vdd = float(np.median(plot["v(vdd)"]))
    edges = crossings(time, plot["v(clk)"], vdd / 2, rising=True)
    if len(edges) != len(MACRO_CYCLES):
        raise BenchError(f"{len(edges)} rising CLK edges in the macro run, expected {len(MACRO_CYCLES)}")
    q = [plot[f"v(q{bit})"] for bit in range(BITS)]
    reads = [(edge, word) for edge, (operation, word) in zip(edges, MACRO_CYCLES) if operation == "read"]
    for edge, word in reads:
        sample = edge + (PERIOD_NS / 2 - SAMPLE_BEFORE_NS) * 1e-9
        value = 0
        for bit in range(BITS):
            level = value_at(time, q[bit], sample)
            if 0.2 * vdd <= level <= 0.8 * vdd:
                raise BenchError(f"Q{bit} at {level:.2f} V at the end of the read of word {word}")
            value |= int(level > 0.8 * vdd) << bit
        if value != stored(word):
            raise BenchError(f"the macro read {value:04x} from word {word}, expected {stored(word):04x}")
    edge, word = reads[-1]
    latest = 0.0
    for bit in range(BITS):
        rising = bool((stored(word) >> bit) & 1)
        moves = crossings(time, q[bit], vdd / 2, rising)
        moves = moves[(moves > edge) & (moves < edge + PERIOD_NS / 2 * 1e-9)]
        if not len(moves):
            raise BenchError(f"Q{bit} does not move in the second read")
        latest = max(latest, moves[0] - edge)
    return latest


# MODEL

def model_parameters(figures, vdd, k_replica):
    """The model's parameters (Icarus names) from the block figures."""
    return {
        "VDD": vdd,
        "T_CLK_WL": figures["t_clk_wl_ns"],
        "T_CLK_RWL": figures["t_clk_rwl_ns"],
        "I_CELL": figures["i_cell_ua"],
        "C_BL": figures["c_bl_ff"],
        "C_RBL": figures["c_rbl_ff"],
        "K_REPLICA": float(k_replica),
        "V_TRIP": figures["v_trip_v"],
        "T_DRIVER": figures["t_driver_ns"],
        "TAU": figures["tau_ns"],
        "DV_OUT": figures["dv_out_mv"] / 1e3,
        "T_Q": figures["t_q_ns"],
    }


def parse_printed(text):
    values = {}
    for line in text.splitlines():
        found = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if found:
            try:
                values[found.group(1)] = float(found.group(2))
            except ValueError:
                pass
    return values


def run_model(root, folder, parameters, top="sram16x16_rn_bench"):
    """Compile and run the Icarus bench with the parameters; its printed figures."""
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_VERILOG
    sources = [str(root / name) for name in MODEL_SOURCES]
    sources += [str(kit / "primitives.v"), str(kit / "sky130_fd_sc_hd.v")]
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"{source}: no such file")
    overrides = [f"-P{top}.{name}={value:.6g}" for name, value in parameters.items()]
    compile_command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", top,
                       "-o", "model.vvp"] + overrides + sources
    (folder / "iverilog.cmd").write_text(" ".join(compile_command) + "\n")
    result = subprocess.run(compile_command, cwd=folder, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stderr.strip()[-300:]}")
    result = subprocess.run(["vvp", "-n", "model.vvp"], cwd=folder, capture_output=True, text=True)
    (folder / "vvp.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp failed: {result.stderr.strip()[-300:]}")
    printed = parse_printed(result.stdout)
    for name in ("model_access_ns", "model_failures", "model_split_mv", "model_t_wl_sae_ns"):
        if name not in printed:
            raise BenchError(f"the model bench printed no {name}")
    if printed["model_failures"] != 0:
        raise BenchError(f"the model read wrong words: {result.stdout.strip()}")
    return printed


def access_error_pct(model_ns, reference_ns):
    if not reference_ns > 0:
        raise BenchError("no reference access time")
    return 100.0 * abs(model_ns - reference_ns) / reference_ns


# BENCH

def bench(root, folder, header, netlist, vdd):
    root, folder = Path(root), Path(folder)
    for cell, source in cell_sources(Path(netlist).read_text(), DRAWN_BLOCKS).items():
        print(f"netlist: {cell} as '{source}'")
    texts = decks(root, Path(header), Path(netlist))

    def simulate(name, raw_name):
        run_ngspice(folder / name, f"model_{name}", texts[name])
        return _read(folder / name / raw_name)

    k_replica = replica_cells(root)
    figures = {"v_trip_v": trip_point(simulate("detector", "model_detector.raw"))}
    wordline, replica = clk_to_lines(simulate("ctrl", "model_ctrl.raw"))
    figures["t_clk_wl_ns"] = wordline * 1e9
    figures["t_clk_rwl_ns"] = replica * 1e9
    figures.update(column_parameters(simulate("column", "column.raw"), k_replica, figures["v_trip_v"]))
    delays = slice_delays(simulate("slice", "model_slice.raw"))
    for split, delay in zip(SLICE_SPLITS_MV, delays):
        figures[f"t_sae_q_{split:g}mv_ns"] = delay * 1e9
    figures.update(latch_parameters(SLICE_SPLITS_MV, delays))

    # the model first, so a failing model costs no reference run
    parameters = model_parameters(figures, vdd, k_replica)
    printed = run_model(root, folder / "icarus", parameters)
    reference = reference_access(simulate("macro", "model_macro.raw")) * 1e9

    figures["t_wl_sae_model_ns"] = printed["model_t_wl_sae_ns"]
    figures["split_model_mv"] = printed["model_split_mv"]
    figures["t_access_model_ns"] = printed["model_access_ns"]
    figures["t_access_ref_ns"] = reference
    figures["access_err_pct"] = access_error_pct(printed["model_access_ns"], reference)
    return figures


def column_path(plot, prefix):
    """SAE to Q terms of the column bench's reads of 1 and 0 (the second and third)."""
    time = plot["time"]
    vdd = float(np.median(plot["v(vdd)"]))
    signals = {"sae": plot["v(sae)"], "q": plot["v(q0)"]}
    for name in ("sae_b", "out", "outb", "out_low", "outb_low", "set_b", "reset_b", "hold_qb"):
        signals[name] = plot[f"v({prefix}{name})"]
    return {expected: sae_q_terms(time, vdd, signals, start * 1e-9, stop * 1e-9, expected)
            for _, expected, start, stop in column.READS[1:]}


def _print_path(path, prefix):
    try:
        reads = column_path(_read(Path(path)), prefix)
    except (BenchError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for expected, terms in reads.items():
        for name, value in terms.items():
            print(f"read{expected}_{name}_ps = {value * 1e12:.1f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gulf_sense.model")
    sub = parser.add_subparsers(dest="command", required=True)
    run = sub.add_parser("bench", help="block runs, the model and the transistor reference at one corner")
    run.add_argument("--root", default=os.getcwd(), help="project root")
    path = sub.add_parser("path", help="SAE to Q terms of slice 0 in a column run that saved its nodes")
    path.add_argument("raw")
    path.add_argument("--prefix", default="xslice.xs0_xsa_", help="slice-0 node prefix in the raw file")
    args = parser.parse_args(argv)
    if args.command == "path":
        return _print_path(args.raw, args.prefix)
    try:
        settings = {name: os.environ.get(f"SIGNOFF_{name}") for name in ("DIR", "HEADER", "NETLIST", "VDD")}
        missing = [name for name, value in settings.items() if not value]
        if missing:
            raise BenchError(f"SIGNOFF_{', SIGNOFF_'.join(missing)} not set: run it through signoff")
        figures = bench(args.root, settings["DIR"], settings["HEADER"], settings["NETLIST"],
                        float(settings["VDD"]))
    except (BenchError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
