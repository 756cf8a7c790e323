# CLOCK
set period 5.0
create_clock -name CLK -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.1 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# INPUTS
# The latched inputs change at most the datasheet's setup time before the rising edge and at
# least its hold time after it. DONE is the replica column's self-timed edge, which only the
# transistor benches can time.
set setup_time 2.5
set hold_time 1.0
set latched_inputs [get_ports {RST_N EN WE A[*] D[*]}]
set_input_delay -clock CLK -max [expr {$period - $setup_time}] $latched_inputs
set_input_delay -clock CLK -min $hold_time $latched_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_false_path -from [get_ports DONE]

# OUTPUT LOADS
# Measured on the macro's schematic at tt: the charge that each net draws on a full rising edge.
set_load 0.026 [get_ports {WL[*]}]
set_load 0.015 [get_ports RWL]
set_load 0.068 [get_ports PRE_B]
set_load 0.014 [get_ports RPRE_B]
set_load 0.099 [get_ports WEN]
for {set bit 0} {$bit < 16} {incr bit} {
  set_load [expr {0.0071 + 0.00081 * $bit}] [get_ports "DW\[$bit\]"]
}

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DATA GATE
# WEN rises only after the clock has closed the data gate, so its arc never closes the data
# latches first. Left in, it would set their closing edge in the hold checks a write gate late.
# The arc's other edge only delays the latches' opening, which no check downstream uses.
foreach pin [get_pins -of_objects [get_cells data_gate] -filter "direction == input"] {
  if {[get_name [get_nets -of_objects $pin]] eq "WEN"} {
    set_disable_timing -from [get_property $pin lib_pin_name] [get_cells data_gate]
  }
}

# CLOCK GATES
# A select must settle before the clock opens its gate and hold until the clock has closed it.
# OpenSTA infers such a check only where the gate's output clocks a register, and there on
# the wrong edges for this sequencer, so every gate gets data checks instead. A data check is
# zero-cycle by default. The multicycles move its setup to the next rising edge and its hold to
# the closing edge of the same cycle.
# The data gate opens in the low phase, and its write request may arrive late in that phase,
# so its select is checked against the rising edge alone.
source $::env(CTRL_FLOW)/clock_gates.tcl
set gate_setup 0.1
set gate_hold 0.05
foreach entry [clock_gates] {
  lassign $entry gate opening clock_pins select_pins
  set_disable_inferred_clock_gating $gate
  set closing [expr {$opening eq "rise" ? "-fall_from" : "-rise_from"}]
  foreach clock_pin $clock_pins {
    foreach select_pin $select_pins {
      set_data_check -rise_from $clock_pin -to $select_pin -setup $gate_setup
      set_data_check $closing $clock_pin -to $select_pin -hold $gate_hold
    }
  }
  foreach select_pin $select_pins {
    set_multicycle_path -setup 1 -to $select_pin
    set_multicycle_path -hold -1 -to $select_pin
  }
}
