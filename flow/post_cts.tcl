# cts.tcl writes 4_cts.sdc after this hook, and every later stage reads that file. SDC_FILE is
# unset in this stage, so the path comes as CTRL_SDC.
read_sdc $::env(CTRL_SDC)
set_propagated_clock [all_clocks]
set ::clock_tree_built 1
estimate_parasitics -placement
repair_timing_helper
detailed_placement
