* wordline_delay: far cell's wordline arrival against the near cell's, on the extracted array

.include ../spice/precharge.spice
.include ../spice/write_driver.spice

* SUPPLIES
* The supply ramps up from 0 V with row 5's wordline and the write drivers on, so its cells power
* up holding 0 (Q low, BL side) and no operating point is needed with the cells balanced.
VDD VDD 0 PWL(0 0 0.3n {vdd})
VSS VSS 0 0

* INPUTS
* Write until 0.7 ns, precharge from 0.8 to 1.55 ns, then row 5 is read from 1.7 ns. The
* wordline gate and the write enable follow the ramp, and PRE_B stays high through it. The other
* rows stay off and keep whatever state they power up in.
VPRE PRE_S 0 PWL(0 {vdd} 0.8n {vdd} 0.85n 0 1.5n 0 1.55n {vdd})
VWEN WEN_S 0 PWL(0 {vdd} 0.75n {vdd} 0.8n 0)
VSEL0 SELECT0 0 0
VSEL1 SELECT1 0 0
VSEL2 SELECT2 0 0
VSEL3 SELECT3 0 0
VSEL4 SELECT4 0 0
VSEL5 SELECT5 0 PWL(0 {vdd} 0.5n {vdd} 0.55n 0 1.7n 0 1.75n {vdd})
VSEL6 SELECT6 0 0
VSEL7 SELECT7 0 0
VSEL8 SELECT8 0 0
VSEL9 SELECT9 0 0
VSEL10 SELECT10 0 0
VSEL11 SELECT11 0 0
VSEL12 SELECT12 0 0
VSEL13 SELECT13 0 0
VSEL14 SELECT14 0 0
VSEL15 SELECT15 0 0
XDRIVE_PRE PRE_S VSS VSS VDD VDD PRE_B sky130_fd_sc_hd__buf_8
XDRIVE_WEN WEN_S VSS VSS VDD VDD WEN sky130_fd_sc_hd__buf_8
XDRIVE_DW VSS VSS VSS VDD VDD DW sky130_fd_sc_hd__buf_4

* WORDLINE GATES
* The sequencer's gate for each row, then 10 um of met2 to the array's left edge (2 fF)
XWL0 SELECT0 VDD VDD VSS VSS VDD VDD WL0_GATE sky130_fd_sc_hd__and3_4
RWL0 WL0_GATE WL0 9
CWL0 WL0 VSS 2f
XWL1 SELECT1 VDD VDD VSS VSS VDD VDD WL1_GATE sky130_fd_sc_hd__and3_4
RWL1 WL1_GATE WL1 9
CWL1 WL1 VSS 2f
XWL2 SELECT2 VDD VDD VSS VSS VDD VDD WL2_GATE sky130_fd_sc_hd__and3_4
RWL2 WL2_GATE WL2 9
CWL2 WL2 VSS 2f
XWL3 SELECT3 VDD VDD VSS VSS VDD VDD WL3_GATE sky130_fd_sc_hd__and3_4
RWL3 WL3_GATE WL3 9
CWL3 WL3 VSS 2f
XWL4 SELECT4 VDD VDD VSS VSS VDD VDD WL4_GATE sky130_fd_sc_hd__and3_4
RWL4 WL4_GATE WL4 9
CWL4 WL4 VSS 2f
XWL5 SELECT5 VDD VDD VSS VSS VDD VDD WL5_GATE sky130_fd_sc_hd__and3_4
RWL5 WL5_GATE WL5 9
CWL5 WL5 VSS 2f
XWL6 SELECT6 VDD VDD VSS VSS VDD VDD WL6_GATE sky130_fd_sc_hd__and3_4
RWL6 WL6_GATE WL6 9
CWL6 WL6 VSS 2f
XWL7 SELECT7 VDD VDD VSS VSS VDD VDD WL7_GATE sky130_fd_sc_hd__and3_4
RWL7 WL7_GATE WL7 9
CWL7 WL7 VSS 2f
XWL8 SELECT8 VDD VDD VSS VSS VDD VDD WL8_GATE sky130_fd_sc_hd__and3_4
RWL8 WL8_GATE WL8 9
CWL8 WL8 VSS 2f
XWL9 SELECT9 VDD VDD VSS VSS VDD VDD WL9_GATE sky130_fd_sc_hd__and3_4
RWL9 WL9_GATE WL9 9
CWL9 WL9 VSS 2f
XWL10 SELECT10 VDD VDD VSS VSS VDD VDD WL10_GATE sky130_fd_sc_hd__and3_4
RWL10 WL10_GATE WL10 9
CWL10 WL10 VSS 2f
XWL11 SELECT11 VDD VDD VSS VSS VDD VDD WL11_GATE sky130_fd_sc_hd__and3_4
RWL11 WL11_GATE WL11 9
CWL11 WL11 VSS 2f
XWL12 SELECT12 VDD VDD VSS VSS VDD VDD WL12_GATE sky130_fd_sc_hd__and3_4
RWL12 WL12_GATE WL12 9
CWL12 WL12 VSS 2f
XWL13 SELECT13 VDD VDD VSS VSS VDD VDD WL13_GATE sky130_fd_sc_hd__and3_4
RWL13 WL13_GATE WL13 9
CWL13 WL13 VSS 2f
XWL14 SELECT14 VDD VDD VSS VSS VDD VDD WL14_GATE sky130_fd_sc_hd__and3_4
RWL14 WL14_GATE WL14 9
CWL14 WL14 VSS 2f
XWL15 SELECT15 VDD VDD VSS VSS VDD VDD WL15_GATE sky130_fd_sc_hd__and3_4
RWL15 WL15_GATE WL15 9
CWL15 WL15 VSS 2f

* COLUMNS
XPRE0 BL0 BLB0 PRE_B VDD precharge
XWRITE0 BL0 BLB0 WEN DW VDD VSS write_driver
XPRE1 BL1 BLB1 PRE_B VDD precharge
XWRITE1 BL1 BLB1 WEN DW VDD VSS write_driver
XPRE2 BL2 BLB2 PRE_B VDD precharge
XWRITE2 BL2 BLB2 WEN DW VDD VSS write_driver
XPRE3 BL3 BLB3 PRE_B VDD precharge
XWRITE3 BL3 BLB3 WEN DW VDD VSS write_driver
XPRE4 BL4 BLB4 PRE_B VDD precharge
XWRITE4 BL4 BLB4 WEN DW VDD VSS write_driver
XPRE5 BL5 BLB5 PRE_B VDD precharge
XWRITE5 BL5 BLB5 WEN DW VDD VSS write_driver
XPRE6 BL6 BLB6 PRE_B VDD precharge
XWRITE6 BL6 BLB6 WEN DW VDD VSS write_driver
XPRE7 BL7 BLB7 PRE_B VDD precharge
XWRITE7 BL7 BLB7 WEN DW VDD VSS write_driver
XPRE8 BL8 BLB8 PRE_B VDD precharge
XWRITE8 BL8 BLB8 WEN DW VDD VSS write_driver
XPRE9 BL9 BLB9 PRE_B VDD precharge
XWRITE9 BL9 BLB9 WEN DW VDD VSS write_driver
XPRE10 BL10 BLB10 PRE_B VDD precharge
XWRITE10 BL10 BLB10 WEN DW VDD VSS write_driver
XPRE11 BL11 BLB11 PRE_B VDD precharge
XWRITE11 BL11 BLB11 WEN DW VDD VSS write_driver
XPRE12 BL12 BLB12 PRE_B VDD precharge
XWRITE12 BL12 BLB12 WEN DW VDD VSS write_driver
XPRE13 BL13 BLB13 PRE_B VDD precharge
XWRITE13 BL13 BLB13 WEN DW VDD VSS write_driver
XPRE14 BL14 BLB14 PRE_B VDD precharge
XWRITE14 BL14 BLB14 WEN DW VDD VSS write_driver
XPRE15 BL15 BLB15 PRE_B VDD precharge
XWRITE15 BL15 BLB15 WEN DW VDD VSS write_driver

* ARRAY
XARRAY BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS array16x16

* MEASURES
* A cell's arrival is its bitline 0.1 V below VDD at the array's bottom port. Column 0 sits next
* to strap column 0, and column 15 is the farthest from strap column 3. Both bitlines start from
* the same level, slightly above VDD after PRE_B's rising edge.
.meas tran near_start find v(BL0) at=1.7n
.meas tran far_start find v(BL15) at=1.7n
.meas tran near when v(BL0)={vdd - 0.1} fall=1 td=1.7n
.meas tran far when v(BL15)={vdd - 0.1} fall=1 td=1.7n
.meas tran wordline_delay_ps param='1e12*(far-near)'

.save v(BL0) v(BL15)

* The resistive extraction holds about 15,000 resistors, down to the well's 10 Gohm pieces. The
* default sparse solver did not reach 0.3 ns in two minutes, while KLU runs the whole bench in two.
.options klu
.tran 20p 2.3n uic
.end
