* 6T bitcell, logic rules

* HALF CELL
* The cell is built from two halves so that the SNM bench can open the loop with these same devices.
.subckt bitcell_half IN OUT BL WL VDD VSS
* pull-down 0.84, twice the access width for read SNM; 21 mV sigma VT against 57 mV at 0.42 (mismatch table)
XPD OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pull-up minimum, so the access device wins the write at fs (pfet gm/ID table, 145 uA/um at 1.8 V)
XPU OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* access minimum, 80 to 250 uA of read current over the corners (nfet gm/ID table, 390 uA/um at 1.8 V)
XAX BL WL OUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bitcell_half

* CELL
.subckt bitcell BL BLB WL VDD VSS
XQ QB Q BL WL VDD VSS bitcell_half
XQB Q QB BLB WL VDD VSS bitcell_half
.ends bitcell
