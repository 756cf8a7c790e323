import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from gulf_sense import macro, raw

# Each block draws from its own supply net, declared global so that it reaches the devices
# inside the column slices without new ports. VDD keeps the n-wells and the slices' wiring
# capacitance to VDD, whose charge returns within a cycle.
BLOCKS = (
    ("precharge and bitlines", "VDD_PRECHARGE"),
    ("sequencer", "VDD_SEQUENCER"),
    ("sense amplifiers", "VDD_SENSE"),
    ("replica", "VDD_REPLICA"),
    ("Q drivers", "VDD_QDRIVER"),
    ("write drivers", "VDD_WRITE"),
    ("array", "VDD_ARRAY"),
    ("wells and wiring", "VDD"),
)
TOP_INSTANCES = {"Xctrl": "VDD_SEQUENCER", "Xreplica": "VDD_REPLICA", "Xarray": "VDD_ARRAY"}
LEAF_SUBCKTS = {"precharge": "VDD_PRECHARGE", "write_driver": "VDD_WRITE", "sense_amp": "VDD_SENSE"}
DECK_NAME = "energy.sp"
RAW_NAME = "macro.raw"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa")


class SplitError(Exception):
    pass


def _source(net):
    return "vdd" if net == "VDD" else "v" + net[len("VDD_"):].lower()


# SUPPLY REWRITE
def _slice_net(subckt, other):
    """Supply net of a column-slice device whose other diffusion terminal is `other`."""
    if re.fullmatch(r"Q\d*", other, re.IGNORECASE):
        return "VDD_QDRIVER"
    if subckt in LEAF_SUBCKTS:
        return LEAF_SUBCKTS[subckt]
    if re.fullmatch(r"BLB?\d+", other, re.IGNORECASE):
        return "VDD_PRECHARGE"
    if "xwd" in other.lower():
        return "VDD_WRITE"
    if "xsa" in other.lower():
        return "VDD_SENSE"
    raise SplitError(f"{subckt}: no block for a device between VDD and {other}")


def split_slices(text):
    """The column-slice netlist with every device's VDD diffusion moved to its block's net.
    Works on the extracted col_slice4 (flat, blocks told by node names) and on the schematic
    leaf cells (blocks told by subcircuit). Bulk terminals stay on VDD."""
    lines = []
    subckt = None
    moved = 0
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            subckt = fields[1]
        elif fields and fields[0].lower().startswith(".ends"):
            subckt = None
        elif (subckt in LEAF_SUBCKTS or subckt == "col_slice4") and fields \
                and fields[0][0] in "Xx" and "_pr__" in line:
            drain, source = fields[1], fields[3]
            if drain == "VDD" and source == "VDD":
                raise SplitError(f"{subckt}: {fields[0]} has both diffusions on VDD")
            if "VDD" in (drain, source):
                index = 1 if drain == "VDD" else 3
                fields[index] = _slice_net(subckt, source if index == 1 else drain)
                line = " ".join(fields)
                moved += 1
        lines.append(line)
    if not moved:
        raise SplitError("no column-slice device draws from VDD")
    return "\n".join(lines) + "\n"


def split_top(text):
    """The composition with the sequencer, replica and array on their own supply nets."""
    lines = []
    found = set()
    for line in re.sub(r"\n\+", " ", text).splitlines():
        fields = line.split()
        if fields and fields[0] in TOP_INSTANCES:
            if fields[-3] != "VDD":
                raise SplitError(f"{fields[0]}: VDD is not its second last port")
            fields[-3] = TOP_INSTANCES[fields[0]]
            line = " ".join(fields)
            found.add(fields[0])
        lines.append(line)
    missing = set(TOP_INSTANCES) - found
    if missing:
        raise SplitError(f"no instance {', '.join(sorted(missing))} in the composition")
    return "\n".join(lines) + "\n"


SLICE_SUBCKT = re.compile(r"^\.subckt col_slice4 .*?^\.ends[^\n]*$", re.MULTILINE | re.DOTALL)
KIT_SUBCKT = re.compile(r"^\.subckt sky130_fd_sc_hd__\S+ .*?^\.ends[^\n]*$", re.MULTILINE | re.DOTALL)


def extracted_slice(cells):
    """The col_slice4 subcircuit out of a signoff run's cells file."""
    match = SLICE_SUBCKT.search(cells)
    if not match:
        raise SplitError("no col_slice4 subcircuit in the cells file")
    return match.group(0) + "\n"


def other_blocks(cells):
    """A signoff run's cells file less col_slice4 and the kit's cells: the array, the replica and
    the sequencer as that run simulated them, extracted or schematic."""
    rest = KIT_SUBCKT.sub("", SLICE_SUBCKT.sub("", cells))
    for block in ("array16x16", "replica_sae", "sram_ctrl"):
        if not re.search(rf"^\.subckt {block}\s", rest, re.MULTILINE):
            raise SplitError(f"no {block} subcircuit in the cells file")
    return rest


# SCRATCH DECK
def corner_header(run_deck):
    """Signoff's corner header of a run deck: every line ahead of its cells include."""
    lines = []
    for line in Path(run_deck).read_text().splitlines():
        if line.strip() == ".include cells.spice":
            return "\n".join(lines[1:]) + "\n"
        lines.append(line)
    raise SplitError(f"{run_deck}: no cells include ends its header")


def make(tree, out, pdk_root, run, schematic=False, stop_ns=None):
    """Write the scratch copy of the macro bench of the checkout `tree` into `out`, with the
    corner header and the blocks of the signoff leakage run folder `run`, and its extracted
    col_slice4 or the schematic slices."""
    tree, out, run = Path(tree), Path(out), Path(run)
    out.mkdir(parents=True, exist_ok=True)
    spice = tree / "spice"

    if schematic:
        slices = "".join((spice / f"{name}.spice").read_text()
                         for name in ("precharge", "write_driver", "sense_amp"))
        slices += re.sub(r"^\.include.*$", "", (spice / "col_slice.spice").read_text(), flags=re.M)
        slices += re.sub(r"^\.include.*$", "", (spice / "col_slice4.spice").read_text(), flags=re.M)
    else:
        slices = extracted_slice((run / "cells.spice").read_text())
    (out / "slices.spice").write_text(split_slices(slices))
    (out / "blocks.spice").write_text(other_blocks((run / "cells.spice").read_text()))
    (out / "sram16x16.spice").write_text(split_top((spice / "sram16x16.spice").read_text()))

    bench = (tree / "benches" / "macro.sp").read_text()
    title, body = bench.split("\n", 1)
    body = body.replace(".include ../spice/sram16x16.spice", ".include sram16x16.spice")
    body = body.replace(".include macro_io.sp", f".include {tree / 'benches' / 'macro_io.sp'}")
    if ".control" not in body:
        raise SplitError("the macro bench has no .control block")
    supplies = [f"{_source(net)} {net} 0 {{vdd}}" for _, net in BLOCKS if net != "VDD"]
    saves = ".save " + " ".join(f"i({_source(net)})" for _, net in BLOCKS if net != "VDD")
    body = body.replace(".control", "\n".join(["* BLOCK SUPPLIES", *supplies, saves, "", ".control"]), 1)
    if stop_ns is not None:
        body = re.sub(r"^tran (\S+) \S+$", rf"tran \1 {stop_ns:g}n", body, flags=re.M)

    cells_lines = [f".include {Path(pdk_root) / KIT_CELLS}", ".include blocks.spice", ".include slices.spice"]
    globals_line = ".global " + " ".join(net for _, net in BLOCKS if net != "VDD")
    header = corner_header(run / "run.sp")
    deck = [title, "* read energy by block, macro bench", header, globals_line, *cells_lines, body]
    (out / DECK_NAME).write_text("\n".join(deck))
    (out / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    return out / DECK_NAME


# ENERGY BY BLOCK
def read_cycles(plot, cycles=None):
    """(start, stop) of every read cycle of a macro run, in seconds."""
    cycles = macro.pattern() if cycles is None else cycles
    time, vdd, edges = macro._clock(plot)
    if len(edges) > len(cycles) + 2:
        raise SplitError(f"{len(edges)} rising clock edges, expected at most {len(cycles) + 2}")
    period = macro.PERIOD_NS * 1e-9
    windows = [(edges[index + 1], edges[index + 1] + period)
               for index, (operation, _, _) in enumerate(cycles)
               if operation == "read" and index + 1 < len(edges)]
    windows = [(start, stop) for start, stop in windows if stop <= time[-1]]
    if not windows:
        raise SplitError("the run holds no whole read cycle")
    return windows


def energies(plot, cycles=None):
    """Energy (J) of each block in every read cycle, as {block: array}."""
    time = plot["time"]
    vdd = float(np.median(plot["v(vdd)"]))
    windows = read_cycles(plot, cycles)
    result = {}
    for block, net in BLOCKS:
        current = plot[f"i({_source(net)})"]
        values = []
        for start, stop in windows:
            window = (time >= start) & (time <= stop)
            values.append(-np.trapezoid(vdd * current[window], time[window]))
        result[block] = np.array(values)
    return result


def report(split):
    total = sum(split.values())
    worst = int(np.argmax(total))
    lines = [f"{'block':24s} {'mean_pj':>8s} {'worst_pj':>8s}"]
    for block, values in split.items():
        lines.append(f"{block:24s} {values.mean() * 1e12:8.4f} {values[worst] * 1e12:8.4f}")
    lines.append(f"{'total':24s} {total.mean() * 1e12:8.4f} {total[worst] * 1e12:8.4f}")
    lines.append(f"reads = {len(total)}, worst is read {worst + 1}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gulf_sense.energy")
    sub = parser.add_subparsers(dest="command", required=True)
    for name in ("make", "run"):
        command = sub.add_parser(name, help=f"{name} the scratch copy of the macro bench")
        command.add_argument("out")
        command.add_argument("--tree", default=".", help="checkout whose design is measured")
        command.add_argument("--run", required=True,
                             help="folder of a signoff leakage run at tt: its corner header and blocks")
        command.add_argument("--schematic", action="store_true", help="the schematic slices instead")
        command.add_argument("--stop-ns", type=float)
    post = sub.add_parser("post", help="energy by block of a finished run")
    post.add_argument("out")
    args = parser.parse_args(argv)

    try:
        if args.command in ("make", "run"):
            pdk_root = os.environ.get("PDK_ROOT")
            if not pdk_root:
                raise SplitError("PDK_ROOT is not set")
            deck = make(Path(args.tree).resolve(), Path(args.out), pdk_root, args.run, args.schematic,
                        args.stop_ns)
            if args.command == "make":
                return 0
            with open(deck.parent / "run.log", "w") as log:
                status = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=log,
                                        stderr=subprocess.STDOUT).returncode
            if status:
                raise SplitError(f"ngspice failed, see {deck.parent / 'run.log'}")
        print(report(energies(raw.read_last(Path(args.out) / RAW_NAME))))
    except (SplitError, raw.RawError, macro.BenchError) as error:
        print(f"energy: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
