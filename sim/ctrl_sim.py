#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
TOP = "ctrl_tb"
FIGURE = re.compile(r"^(\w+) = (.*)$")
REQUIRED = ("accesses", "reset_failures", "failures")


class SimulationError(Exception):
    pass


def figures(text):
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in values:
            raise SimulationError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise SimulationError(f"{name} is not a count: {value!r}")
        values[name] = int(value)
    missing = [name for name in REQUIRED if name not in values]
    if missing:
        raise SimulationError(f"the testbench ended without {', '.join(missing)}")
    return values


def sources(pdk_root, model):
    kit = Path(pdk_root) / KIT
    files = [kit / "primitives.v", kit / "sky130_fd_sc_hd.v", ROOT / "rtl" / "sram_ctrl.sv"]
    files += model or [ROOT / "model" / "sram16x16_rn.sv"]
    files.append(ROOT / "sim" / "ctrl_tb.sv")
    for path in files:
        if not Path(path).is_file():
            raise SimulationError(f"missing source {path}")
    return [str(path) for path in files]


def simulate(files, folder):
    binary = Path(folder) / f"{TOP}.vvp"
    # The kit's functional models with zero cell delay: the bench judges logic, not timing.
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", TOP, "-o", str(binary)] + files
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise SimulationError(f"iverilog failed:\n{compiled.stderr}")
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder)
    (Path(folder) / "ctrl_sim.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise SimulationError(f"vvp failed with status {run.returncode}:\n{run.stderr}")
    return run.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the sequencer testbench in Icarus and print its figures.")
    parser.add_argument("--model", nargs="+", type=Path, help="model sources in place of model/*.sv")
    arguments = parser.parse_args(argv)

    try:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise SimulationError("PDK_ROOT is not set")
        files = sources(pdk_root, arguments.model)
        folder = os.environ.get("SIGNOFF_DIR")
        if folder:
            output = simulate(files, folder)
        else:
            with tempfile.TemporaryDirectory() as scratch:
                output = simulate(files, scratch)
        sys.stdout.write(output)
        figures(output)
    except (SimulationError, OSError) as error:
        print(f"ctrl_sim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
