# Every stage sources this right after it reads its SDC, in place of the platform's layer RC.
# write_sdc drops set_disable_inferred_clock_gating, so each stage sets it again here.
source $::env(PLATFORM_DIR)/setRC.tcl
source $::env(CTRL_FLOW)/clock_gates.tcl
foreach entry [clock_gates] {
  set_disable_inferred_clock_gating [lindex $entry 0]
}
