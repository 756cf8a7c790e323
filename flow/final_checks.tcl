# Figures of the routed sequencer for flow/run.sh, on the extracted parasitics
source $::env(CTRL_FLOW)/clock_gates.tcl
set report [open $::env(REPORTS_DIR)/ctrl_checks.txt w]

# UNCONSTRAINED GATE PINS
set unconstrained 0
foreach entry [clock_gates] {
  foreach pin [lindex $entry 3] {
    set setup [get_property $pin slack_max]
    set hold [get_property $pin slack_min]
    puts $report "select [get_full_name $pin] $setup $hold"
    if {$setup eq "INF" || $hold eq "INF"} {
      incr unconstrained
    }
  }
}
puts $report "unconstrained_gate_pins $unconstrained"

# WORST SLACK OF EACH CORNER
# A latch whose input arrives while it is open borrows, and OpenSTA gives its D check a slack
# of exactly zero. The borrowed time goes on into the paths through the latch, whose checks
# carry the margin, so those zeros are left out.
foreach corner $::env(CORNERS) {
  foreach {delay name} {max setup min hold} {
    set worst INF
    foreach end [sta::find_timing_paths -path_delay $delay -corner $corner \
                   -group_path_count 10000 -endpoint_path_count 1] {
      set slack [$end slack]
      if {[$end is_latch_check] && $slack == 0.0} {
        continue
      }
      if {$worst eq "INF" || $slack < $worst} {
        set worst $slack
      }
    }
    puts $report "${name}_slack_$corner [expr {$worst eq "INF" ? $worst : $worst * 1e9}]"
  }
}
close $report
