# CTS would rebuild the clock through the dont_touch gates and stops on them, so it gets no
# clock. post_cts.tcl reads the SDC again.
delete_clock [all_clocks]
