import importlib.util
import os
import shutil
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "sim" / "ctrl_sim.py"
spec = importlib.util.spec_from_file_location("ctrl_sim", SCRIPT)
ctrl_sim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ctrl_sim)

OUTPUT = """accesses = 12000
reads = 6025
writes = 5975
reset_failures = 2
failures = 7
/work/main/sim/ctrl_tb.sv:261: $finish called at 133804900 (1ps)
"""


def test_figures_read_counts():
    values = ctrl_sim.figures(OUTPUT)
    assert values["failures"] == 7
    assert values["reset_failures"] == 2
    assert values["accesses"] == 12000


def test_failure_lines_are_not_figures():
    values = ctrl_sim.figures("FAIL at 2.49 ns: X or Z on a sequencer output during reset\n" + OUTPUT)
    assert values["failures"] == 7


@pytest.mark.parametrize("broken", [
    OUTPUT.replace("failures = 7", ""),
    OUTPUT.replace("failures = 7", "failures = x"),
    OUTPUT.replace("failures = 7", "failures = -1"),
    OUTPUT + "failures = 0\n",
    "",
])
def test_missing_or_garbled_output_fails(broken):
    with pytest.raises(ctrl_sim.SimulationError):
        ctrl_sim.figures(broken)


def test_missing_model_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", str(tmp_path)))
    assert ctrl_sim.main(["--model", str(tmp_path / "absent.sv")]) == 1


@pytest.mark.skipif(shutil.which("iverilog") is None or not os.environ.get("PDK_ROOT"),
                    reason="needs Icarus and the kit")
def test_compile_error_fails(tmp_path, monkeypatch):
    model = tmp_path / "broken.sv"
    model.write_text("module sram16x16_rn (input logic CLK;\nendmodule\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ctrl_sim.main(["--model", str(model)]) == 1
