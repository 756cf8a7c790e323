FLOW_FOLDER := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_FOLDER)/..)
KIT_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME = sram_ctrl
export DESIGN_NICKNAME = sram_ctrl
export PLATFORM = sky130hd
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sram_ctrl.sv
export SDC_FILE = $(FLOW_FOLDER)/sram_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# The macro's own wires reach the sequencer's pins, and the transistor netlist has no port
# buffers, so the flow adds none.
export DONT_BUFFER_PORTS = 1

# CORNERS
# Synthesis still maps with the platform's typical Liberty.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# HOOKS
# The clock gates are kit cells that the placer's buffer removal and the clock tree would
# otherwise rebuild. CTS gets no clock at all, and the SDC is read again after it.
export PRE_FLOORPLAN_TCL = $(FLOW_FOLDER)/keep_gates.tcl
export PRE_CTS_TCL = $(FLOW_FOLDER)/pre_cts.tcl
export POST_CTS_TCL = $(FLOW_FOLDER)/post_cts.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_FOLDER)/final_checks.tcl
export LAYER_PARASITICS_FILE = $(FLOW_FOLDER)/after_sdc.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export CTRL_SDC = $(SDC_FILE)
export CTRL_FLOW = $(FLOW_FOLDER)
