# Gates that combine the clock with a select, as {gate opening_edge clock_pins select_pins}.
# DONE and WEN are self-timed or clock-derived inputs, not selects.
proc clock_gates {} {
  set gates {}
  foreach {pattern opening} {
    *wordline_gate rise replica_precharge_gate rise write_gate rise precharge_gate rise
    data_gate fall
  } {
    foreach gate [get_cells $pattern] {
      set clock_pins {}
      set select_pins {}
      foreach pin [get_pins -of_objects $gate -filter "direction == input"] {
        set net [get_name [get_nets -of_objects $pin]]
        if {$net in {CLK clock}} {
          lappend clock_pins $pin
        } elseif {$net ni {done_n WEN}} {
          lappend select_pins $pin
        }
      }
      lappend gates [list $gate $opening $clock_pins $select_pins]
    }
  }
  return $gates
}
