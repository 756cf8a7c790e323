* Write driver for one bitline pair

.subckt write_driver BL BLB WEN DW VDD VSS

* DATA INVERTER
* minimum size, DW settles during the low phase
XPINV DW_B DW VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNINV DW_B DW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PULL-DOWN STACKS
* two 2 um in series are about 2.4 times the 0.42 um access device, so the low bitline
* overpowers the cell's 0.42 um pull-up at fs
XNBLD BL DW_B NBL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNBLE NBL WEN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNBBD BLB DW NBLB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNBBE NBLB WEN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
