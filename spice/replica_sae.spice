* Replica column and sense-enable generator

* REPLICA CELL
* The bitcell's six devices with its sizes. The RBL-side storage node Q is tied to VSS, so
* the cell has a defined state from power-up and always discharges RBL while WL is high.
.subckt replica_cell RBL WL VDD VSS
* access, as the bitcell
XAX RBL WL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-down and pull-up of Q, held by QB high, kept for their junctions
XPD VSS QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPU VSS QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* QB half, driven high by Q at VSS
XPDB QB VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPUB QB VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* BLB-side access onto VDD, where a precharged BLB would sit
XAXB VDD WL QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends replica_cell

* SENSE ENABLE GENERATOR
.subckt replica_sae RWL RPRE_B SAE DONE VDD VSS

* REPLICA COLUMN
* Eight active cells (XR0 to XR7) pull RBL through the DONE detector's trip point fast enough
* that the wordline gates, not the replica, set the bitline swing. The idle cells keep Q at VSS
* too, so their leakage never holds RBL up through a long read clock.
XR0 RBL RWL VDD VSS replica_cell
XR1 RBL RWL VDD VSS replica_cell
XR2 RBL RWL VDD VSS replica_cell
XR3 RBL RWL VDD VSS replica_cell
XR4 RBL RWL VDD VSS replica_cell
XR5 RBL RWL VDD VSS replica_cell
XR6 RBL RWL VDD VSS replica_cell
XR7 RBL RWL VDD VSS replica_cell
XR8 RBL VSS VDD VSS replica_cell
XR9 RBL VSS VDD VSS replica_cell
XR10 RBL VSS VDD VSS replica_cell
XR11 RBL VSS VDD VSS replica_cell
XR12 RBL VSS VDD VSS replica_cell
XR13 RBL VSS VDD VSS replica_cell
XR14 RBL VSS VDD VSS replica_cell
XR15 RBL VSS VDD VSS replica_cell

* BITLINE LOAD
* column slice drains as on a bitline, all held off: equaliser, write stack, SA access
XLEQ RBL VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLWR RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLSA RBL VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* REPLICA PRECHARGE
* same pull-up as a column, so RBL restores with the bitlines
XPRE RBL RPRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SAE DETECTOR
* Plain inverter with its trip point near VDD/2 (0.87 V at tt, 0.90 V at fs, 0.68 V at sf). It
* also ends SAE once RBL is precharged, so SAE falls early enough for the latch outputs to
* recover before the next read.
XDETN DET RBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDETP DET RBL VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* SAE DRIVER
* two stages at a fan-out near 4 into 100 fF of sense amplifiers and wire
XSE1N SEB DET VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSE1P SEB DET VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSE2N SAE SEB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSE2P SAE SEB VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58

* DONE DETECTOR
* One skewed inverter from RBL straight onto the DONE line, trip point 1.01 V at tt (1.05 V at
* fs, 0.71 V at sf). DONE rises about 50 ps after the wordline at tt, against 0.2 ns when it
* came two stages after the SAE detector, and the low bitline swings about 1.0 V in the column
* bench and 1.2 V in the macro instead of the whole supply. Wider devices here or a larger done
* inverter close the wordline only slightly earlier, because the and3_4 gate sets most of the
* loop, and their own capacitance costs more than the bitlines give back. DONE falls with SAE
* once RBL is precharged, 0.6 to 1.3 ns after the clock falls.
XDONEN DONE RBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDONEP DONE RBL VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends replica_sae
