* column: one column of 16 bitcells read through col_slice4, replica_sae and the wordline gates

* SUPPLIES
VDD VDD 0 {vdd}
VSS VSS 0 0

* INPUTS
* Three reads at a 5 ns period, with CLK rising at 1, 6 and 11 ns: row 0 (holding 0), row 1
* (holding 1), then row 0 again. The sense amplifier's SR latch starts from an unknown state, so
* only the second and third reads are sure to move Q. The select lines move while CLK is low,
* as the input latches allow.
VCLK CLK_S 0 PWL(0 0 1n 0 1.1n {vdd} 3.5n {vdd} 3.6n 0 6n 0 6.1n {vdd} 8.5n {vdd} 8.6n 0
+ 11n 0 11.1n {vdd} 13.5n {vdd} 13.6n 0)
VEN EN_S 0 {vdd}
VSEL0 SELECT0_S 0 PWL(0 {vdd} 4.5n {vdd} 4.6n 0 9.5n 0 9.6n {vdd})
VSEL1 SELECT1_S 0 PWL(0 0 4.5n 0 4.6n {vdd} 9.5n {vdd} 9.6n 0)
XDRIVE_CLK CLK_S VSS VSS VDD VDD CLK sky130_fd_sc_hd__buf_2
XDRIVE_EN EN_S VSS VSS VDD VDD ENABLE sky130_fd_sc_hd__buf_2
XDRIVE_READ EN_S VSS VSS VDD VDD READ_ENABLE sky130_fd_sc_hd__buf_2
XDRIVE_SEL0 SELECT0_S VSS VSS VDD VDD SELECT0 sky130_fd_sc_hd__buf_2
XDRIVE_SEL1 SELECT1_S VSS VSS VDD VDD SELECT1 sky130_fd_sc_hd__buf_2

* SEQUENCER GATES
* The sequencer's own cells for the clock, DONE, precharge and the two wordlines of the column
XCLOCK CLK VSS VSS VDD VDD CLOCK sky130_fd_sc_hd__clkbuf_8
XDONE_INV DONE VSS VSS VDD VDD DONE_N sky130_fd_sc_hd__inv_6
XWL0 SELECT0 DONE_N CLOCK VSS VSS VDD VDD WL0 sky130_fd_sc_hd__and3_4
XWL1 SELECT1 DONE_N CLOCK VSS VSS VDD VDD WL1 sky130_fd_sc_hd__and3_4
XRWL READ_ENABLE DONE_N CLOCK VSS VSS VDD VDD RWL sky130_fd_sc_hd__and3_4
XPRE CLK CLOCK ENABLE VSS VSS VDD VDD PRECHARGE_N sky130_fd_sc_hd__o21ai_4
XPRE_DRIVER PRECHARGE_N VSS VSS VDD VDD PRE_B sky130_fd_sc_hd__inv_16
XRPRE READ_ENABLE CLOCK VSS VSS VDD VDD RPRE_B sky130_fd_sc_hd__and2_2
* the rest of the sequencer's clock fan-out: 14 wordline gates, the write gate and six input
* latches (about 47 fF of pins), and the data gate on CLK itself
CCLOCK CLOCK VSS 47f
CCLK CLK VSS 4.4f
* 14 more wordline gates on DONE_N
CDONE_N DONE_N VSS 34f

* WORDLINES
* The macro's 2 fF from the sequencer to the array, then the array's row line at the
* 3.5 um column pitch (5.6 fF, 50 ohm, 5.6 fF). The other 15 cells of the row are two access gates each, about 1.6 fF a cell: seven on
* the near half and eight on the far half.
CWL0 WL0 VSS 18.8f
RWL0 WL0 WL0_FAR 50
CWL0_FAR WL0_FAR VSS 18.4f
CWL1 WL1 VSS 18.8f
RWL1 WL1 WL1_FAR 50
CWL1_FAR WL1_FAR VSS 18.4f

* COLUMN 0
* Port end of the bitline at the slice with rows 8 to 15, far end with rows 0 to 7
CBL0 BL0 VSS 4f
RBL0 BL0 BL0_FAR 36
CBL0_FAR BL0_FAR VSS 4f
CBLB0 BLB0 VSS 4f
RBLB0 BLB0 BLB0_FAR 36
CBLB0_FAR BLB0_FAR VSS 4f
XCELL0 BL0_FAR BLB0_FAR WL0 VDD VSS bitcell
XCELL1 BL0_FAR BLB0_FAR WL1 VDD VSS bitcell
XCELL2 BL0_FAR BLB0_FAR VSS VDD VSS bitcell
XCELL3 BL0_FAR BLB0_FAR VSS VDD VSS bitcell
XCELL4 BL0_FAR BLB0_FAR VSS VDD VSS bitcell
XCELL5 BL0_FAR BLB0_FAR VSS VDD VSS bitcell
XCELL6 BL0_FAR BLB0_FAR VSS VDD VSS bitcell
XCELL7 BL0_FAR BLB0_FAR VSS VDD VSS bitcell
XCELL8 BL0 BLB0 VSS VDD VSS bitcell
XCELL9 BL0 BLB0 VSS VDD VSS bitcell
XCELL10 BL0 BLB0 VSS VDD VSS bitcell
XCELL11 BL0 BLB0 VSS VDD VSS bitcell
XCELL12 BL0 BLB0 VSS VDD VSS bitcell
XCELL13 BL0 BLB0 VSS VDD VSS bitcell
XCELL14 BL0 BLB0 VSS VDD VSS bitcell
XCELL15 BL0 BLB0 VSS VDD VSS bitcell
* checkerboard: even rows hold 0, odd rows 1 (Q is the storage node on the BL side)
.ic v(xcell0.q)=0 v(xcell0.qb)={vdd} v(xcell1.q)={vdd} v(xcell1.qb)=0
.ic v(xcell2.q)=0 v(xcell2.qb)={vdd} v(xcell3.q)={vdd} v(xcell3.qb)=0
.ic v(xcell4.q)=0 v(xcell4.qb)={vdd} v(xcell5.q)={vdd} v(xcell5.qb)=0
.ic v(xcell6.q)=0 v(xcell6.qb)={vdd} v(xcell7.q)={vdd} v(xcell7.qb)=0
.ic v(xcell8.q)=0 v(xcell8.qb)={vdd} v(xcell9.q)={vdd} v(xcell9.qb)=0
.ic v(xcell10.q)=0 v(xcell10.qb)={vdd} v(xcell11.q)={vdd} v(xcell11.qb)=0
.ic v(xcell12.q)=0 v(xcell12.qb)={vdd} v(xcell13.q)={vdd} v(xcell13.qb)=0
.ic v(xcell14.q)=0 v(xcell14.qb)={vdd} v(xcell15.q)={vdd} v(xcell15.qb)=0

* COLUMNS 1 TO 3
* Bitline loads only: the row line as above and 16 access-device junctions (about 0.3 fF each,
* eight at each end)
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
* Reads only, so WEN and the write data stay low.
XSLICE BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 PRE_B VSS VSS VSS VSS VSS SAE Q0 Q1 Q2 Q3 VDD VSS col_slice4
* the other twelve slices load SAE and PRE_B; their bitlines are left bare
XLOAD1 LBL4 LBL5 LBL6 LBL7 LBLB4 LBLB5 LBLB6 LBLB7 PRE_B VSS VSS VSS VSS VSS SAE LQ4 LQ5 LQ6 LQ7 VDD VSS col_slice4
XLOAD2 LBL8 LBL9 LBL10 LBL11 LBLB8 LBLB9 LBLB10 LBLB11 PRE_B VSS VSS VSS VSS VSS SAE LQ8 LQ9 LQ10 LQ11 VDD VSS col_slice4
XLOAD3 LBL12 LBL13 LBL14 LBL15 LBLB12 LBLB13 LBLB14 LBLB15 PRE_B VSS VSS VSS VSS VSS SAE LQ12 LQ13 LQ14 LQ15 VDD VSS col_slice4

* REPLICA
XREPLICA RWL RPRE_B SAE DONE VDD VSS replica_sae

* WIRE LOADS
* the macro's lines at 0.2 fF/um: over the array, 10 + 56 um, and across the four drawn
* slices, 10 + 65 um
CRWL RWL VSS 13.2f
CRPRE_B RPRE_B VSS 13.2f
CDONE DONE VSS 13.2f
CPRE_B PRE_B VSS 15f
CSAE SAE VSS 15f
* slice output to its pin, a flop's D pin and 10 fF
CQ0 Q0 VSS 13.7f
CQ1 Q1 VSS 13.7f
CQ2 Q2 VSS 13.7f
CQ3 Q3 VSS 13.7f

* READ CURRENT
* A separate cell holding 0 with its wordline and both bitlines at VDD, so the current is taken
* at the start of a read, before the bitline has fallen.
VREF_BL REF_BL 0 {vdd}
VREF_BLB REF_BLB 0 {vdd}
XREF REF_BL REF_BLB VDD VDD VSS bitcell
.ic v(xref.q)=0 v(xref.qb)={vdd}

.save v(vdd) v(clk) v(wl0) v(wl1) v(sae) v(done) v(bl0) v(blb0) v(q0) i(vref_bl)

.options klu

.control
set num_threads=1
tran 5p 13.6n
write column.raw
.endc

.end
