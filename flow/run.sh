#!/usr/bin/env bash
set -euo pipefail

flow_folder=$(cd "$(dirname "$0")" && pwd)
run_folder=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
work=$run_folder/orfs
rm -rf "$work"
mkdir -p "$work"

# FLOW
# The default target stops after the final report. The flow's own 'make lvs' fails inside
# KLayout on the platform's CDL (pin count mismatch in sky130_fd_sc_hd__macro_sparecell), so
# it is left out.
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$flow_folder/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 > "$run_folder/flow.log" 2>&1; then
  tail -n 30 "$run_folder/flow.log"
  echo "ctrl_flow: the flow failed, see $run_folder/flow.log" >&2
  exit 1
fi

# FIGURES
logs=$work/logs/sky130hd/sram_ctrl/base
checks=$work/reports/sky130hd/sram_ctrl/base/ctrl_checks.txt
python3 - "$logs/5_2_route.json" "$logs/6_report.json" "$checks" <<'PYTHON'
import json
import math
import sys

route_json, report_json, checks_path = sys.argv[1:]
route = json.load(open(route_json))
report = json.load(open(report_json))
checks = dict(line.split()[:2] for line in open(checks_path) if not line.startswith("select "))

def number(table, key):
    value = float(table[key])
    if not math.isfinite(value):
        raise SystemExit(f"ctrl_flow: {key} is {table[key]}")
    return value

corners = ("slow", "fast")
setup = {corner: number(checks, f"setup_slack_{corner}") for corner in corners}
hold = {corner: number(checks, f"hold_slack_{corner}") for corner in corners}
figures = {
    "setup_slack_ns": min(setup.values()),
    "hold_slack_ns": min(hold.values()),
    **{f"setup_slack_{corner}_ns": setup[corner] for corner in corners},
    **{f"hold_slack_{corner}_ns": hold[corner] for corner in corners},
    "violations": number(route, "detailedroute__route__drc_errors"),
    "unconstrained_gate_pins": number(checks, "unconstrained_gate_pins"),
    "cells": number(report, "finish__design__instance__count__stdcell"),
    "cell_area_um2": number(report, "finish__design__instance__area__stdcell"),
    "die_area_um2": number(report, "finish__design__die__area"),
}
for name, value in figures.items():
    print(f"{name} = {value:.4g}")
PYTHON
