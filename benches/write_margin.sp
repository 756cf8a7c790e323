Bitcell write through the column's write driver, WEN and the wordline from the sequencer's gates

* SUPPLIES
VDD VDD 0 {vdd}
VSS VSS 0 0

* INPUTS
* One write of 0 into a cell holding 1, with CLK high from 1 ns to 4.5 ns. Enable, write and
* data are set up before the edge, as the input latches hold them.
VCLK CLK_S 0 PWL(0 0 1n 0 1.1n {vdd} 4.5n {vdd} 4.6n 0)
VEN EN_S 0 {vdd}
VDATA DATA_S 0 0
XDRIVE_CLK CLK_S VSS VSS VDD VDD CLK sky130_fd_sc_hd__buf_2
XDRIVE_EN EN_S VSS VSS VDD VDD ENABLE sky130_fd_sc_hd__buf_2
XDRIVE_WRITE EN_S VSS VSS VDD VDD WRITE_ENABLE sky130_fd_sc_hd__buf_2
XDRIVE_SEL EN_S VSS VSS VDD VDD SELECT0 sky130_fd_sc_hd__buf_2
* the data latches' outputs, held through the write
XDRIVE_DW0 DATA_S VSS VSS VDD VDD DW0 sky130_fd_sc_hd__buf_2
XDRIVE_DW1 DATA_S VSS VSS VDD VDD DW1 sky130_fd_sc_hd__buf_2
XDRIVE_DW2 DATA_S VSS VSS VDD VDD DW2 sky130_fd_sc_hd__buf_2
XDRIVE_DW3 DATA_S VSS VSS VDD VDD DW3 sky130_fd_sc_hd__buf_2

* SEQUENCER GATES
* DONE stays low in a write, since the replica precharge holds RBL high.
XCLOCK CLK VSS VSS VDD VDD CLOCK sky130_fd_sc_hd__clkbuf_8
XDONE_INV VSS VSS VSS VDD VDD DONE_N sky130_fd_sc_hd__inv_6
XWL0 SELECT0 DONE_N CLOCK VSS VSS VDD VDD WL0 sky130_fd_sc_hd__and3_4
XPRE CLK CLOCK ENABLE VSS VSS VDD VDD PRECHARGE_N sky130_fd_sc_hd__o21ai_4
XPRE_DRIVER PRECHARGE_N VSS VSS VDD VDD PRE_B sky130_fd_sc_hd__inv_16
XWRITE WRITE_ENABLE CLOCK VSS VSS VDD VDD WEN sky130_fd_sc_hd__and2_4
* the rest of the sequencer's clock fan-out: 15 wordline gates, the RWL and replica precharge
* gates and six input latches (about 51 fF of pins), and the data gate on CLK itself
CCLOCK CLOCK VSS 51f
CCLK CLK VSS 4.4f

* WORDLINE
* The macro's 2 fF from the sequencer to the array, then the row line at the 3.5 um column
* pitch (5.6 fF, 50 ohm, 5.6 fF) and
* the other 15 cells of the row, about 1.6 fF a cell
CWL0 WL0 VSS 18.8f
RWL0 WL0 WL0_FAR 50
CWL0_FAR WL0_FAR VSS 18.4f

* COLUMN 0
* The written cell is at the far end of the bitline (row 0). The other 15 cells are their
* access-device junctions, about 0.3 fF each, on the row line of 4 fF, 36 ohm, 4 fF.
CBL0 BL0 VSS 6.4f
RBL0 BL0 BL0_FAR 36
CBL0_FAR BL0_FAR VSS 6.1f
CBLB0 BLB0 VSS 6.4f
RBLB0 BLB0 BLB0_FAR 36
CBLB0_FAR BLB0_FAR VSS 6.1f
XCELL BL0_FAR BLB0_FAR WL0_FAR VDD VSS bitcell
.ic v(xcell.q)={vdd} v(xcell.qb)=0

* COLUMNS 1 TO 3
CBL1 BL1 VSS 6.4f
RBL1 BL1 BL1_FAR 36
CBL1_FAR BL1_FAR VSS 6.4f
CBLB1 BLB1 VSS 6.4f
RBLB1 BLB1 BLB1_FAR 36
CBLB1_FAR BLB1_FAR VSS 6.4f
CBL2 BL2 VSS 6.4f
RBL2 BL2 BL2_FAR 36
CBL2_FAR BL2_FAR VSS 6.4f
CBLB2 BLB2 VSS 6.4f
RBLB2 BLB2 BLB2_FAR 36
CBLB2_FAR BLB2_FAR VSS 6.4f
CBL3 BL3 VSS 6.4f
RBL3 BL3 BL3_FAR 36
CBL3_FAR BL3_FAR VSS 6.4f
CBLB3 BLB3 VSS 6.4f
RBLB3 BLB3 BLB3_FAR 36
CBLB3_FAR BLB3_FAR VSS 6.4f

* COLUMN PERIPHERY
* SAE stays low in a write.
XSLICE BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 PRE_B WEN DW0 DW1 DW2 DW3 VSS Q0 Q1 Q2 Q3 VDD VSS col_slice4
* the other twelve slices load WEN and PRE_B; their bitlines are left bare
XLOAD1 LBL4 LBL5 LBL6 LBL7 LBLB4 LBLB5 LBLB6 LBLB7 PRE_B WEN VSS VSS VSS VSS VSS LQ4 LQ5 LQ6 LQ7 VDD VSS col_slice4
XLOAD2 LBL8 LBL9 LBL10 LBL11 LBLB8 LBLB9 LBLB10 LBLB11 PRE_B WEN VSS VSS VSS VSS VSS LQ8 LQ9 LQ10 LQ11 VDD VSS col_slice4
XLOAD3 LBL12 LBL13 LBL14 LBL15 LBLB12 LBLB13 LBLB14 LBLB15 PRE_B WEN VSS VSS VSS VSS VSS LQ12 LQ13 LQ14 LQ15 VDD VSS col_slice4

* WIRE LOADS
* PRE_B and WEN across the four drawn slices, 10 + 65 um at 0.2 fF/um; DW0 to DW3, 20 um down
* plus 4.0625 um a column across
CPRE_B PRE_B VSS 15f
CWEN WEN VSS 15f
CDW0 DW0 VSS 4f
CDW1 DW1 VSS 4.812f
CDW2 DW2 VSS 5.625f
CDW3 DW3 VSS 6.438f

.tran 5p 5n
.save v(vdd) v(wl0) v(wen) v(bl0) v(blb0) v(xcell.q) v(xcell.qb)

.control
set num_threads=1
run
let half = v(vdd)[0] / 2
meas tran wl_half when v(wl0)=$&half rise=1
* Time from WL at 50 % until the storage nodes cross, taken as the time the cell still holds 1,
* so a cell that never flips gives the rest of the run instead of a failed measure.
let holding = v(xcell.q) gt v(xcell.qb)
meas tran held integ holding from=$&wl_half to=5n
let flip_ns = held * 1e9
print flip_ns
.endc

.end
