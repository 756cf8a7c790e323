* model_slice: col_slice4 latch and Q delays against the bitline split, three reads

* SUPPLY
VDD VDD 0 {vdd}
VSS VSS 0 0

* SLICE UNDER TEST
* WEN and DW are tied low, so the write drivers stay off and load the bitlines as in a read
XDUT BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 PRE_B VSS VSS VSS VSS VSS SAE Q0 Q1 Q2 Q3 VDD VSS col_slice4

* BITLINE LOADS
CBL0 BL0 VSS 20f
CBL1 BL1 VSS 20f
CBL2 BL2 VSS 20f
CBL3 BL3 VSS 20f
CBLB0 BLB0 VSS 20f
CBLB1 BLB1 VSS 20f
CBLB2 BLB2 VSS 20f
CBLB3 BLB3 VSS 20f

* PRECHARGE CONTROL
* Reads start every 10 ns: PRE_B high from 1 to 6.5 ns of each. The other 12 columns load it
* with 64 fF, as in the offset bench.
VPRE PRE_SOURCE VSS PULSE(0 {vdd} 1n 100p 100p 5.4n 10n)
XPREBUF PRE_SOURCE VSS VSS VDD VDD PRE_B sky130_fd_sc_hd__buf_4
CPREREST PRE_B VSS 64f

* SENSE ENABLE
* high from 2.3 to 6 ns of each read; the other 12 columns add 75 fF
VSAE SAE_SOURCE VSS PULSE(0 {vdd} 2.3n 100p 100p 3.6n 10n)
XSAEBUF SAE_SOURCE VSS VSS VDD VDD SAE sky130_fd_sc_hd__buf_4
CSAEREST SAE VSS 75f

* SPLIT SOURCES
* Each slice reads at its own split (split0 to split3). BL is stepped down in the first and
* third reads and BLB in the second, through 5 kohm, 1 ns ahead of SAE.
VSPLITBL0 SPLIT_BL0 VSS PWL(0 {vdd} 1.3n {vdd} 1.4n {vdd-split0} 6n {vdd-split0} 6.1n {vdd}
+ 21.3n {vdd} 21.4n {vdd-split0} 26n {vdd-split0} 26.1n {vdd})
VSPLITBL1 SPLIT_BL1 VSS PWL(0 {vdd} 1.3n {vdd} 1.4n {vdd-split1} 6n {vdd-split1} 6.1n {vdd}
+ 21.3n {vdd} 21.4n {vdd-split1} 26n {vdd-split1} 26.1n {vdd})
VSPLITBL2 SPLIT_BL2 VSS PWL(0 {vdd} 1.3n {vdd} 1.4n {vdd-split2} 6n {vdd-split2} 6.1n {vdd}
+ 21.3n {vdd} 21.4n {vdd-split2} 26n {vdd-split2} 26.1n {vdd})
VSPLITBL3 SPLIT_BL3 VSS PWL(0 {vdd} 1.3n {vdd} 1.4n {vdd-split3} 6n {vdd-split3} 6.1n {vdd}
+ 21.3n {vdd} 21.4n {vdd-split3} 26n {vdd-split3} 26.1n {vdd})
VSPLITBLB0 SPLIT_BLB0 VSS PWL(0 {vdd} 11.3n {vdd} 11.4n {vdd-split0} 16n {vdd-split0} 16.1n {vdd})
VSPLITBLB1 SPLIT_BLB1 VSS PWL(0 {vdd} 11.3n {vdd} 11.4n {vdd-split1} 16n {vdd-split1} 16.1n {vdd})
VSPLITBLB2 SPLIT_BLB2 VSS PWL(0 {vdd} 11.3n {vdd} 11.4n {vdd-split2} 16n {vdd-split2} 16.1n {vdd})
VSPLITBLB3 SPLIT_BLB3 VSS PWL(0 {vdd} 11.3n {vdd} 11.4n {vdd-split3} 16n {vdd-split3} 16.1n {vdd})
RSPLITBL0 SPLIT_BL0 BL0 5k
RSPLITBL1 SPLIT_BL1 BL1 5k
RSPLITBL2 SPLIT_BL2 BL2 5k
RSPLITBL3 SPLIT_BL3 BL3 5k
RSPLITBLB0 SPLIT_BLB0 BLB0 5k
RSPLITBLB1 SPLIT_BLB1 BLB1 5k
RSPLITBLB2 SPLIT_BLB2 BLB2 5k
RSPLITBLB3 SPLIT_BLB3 BLB3 5k

* OUTPUT LOADS
* a flop's D pin, 10 fF and 2 fF of wire to the pin, as in the macro
XFF0 VSS Q0 VSS VSS VDD VDD FF_Q0 sky130_fd_sc_hd__dfxtp_1
XFF1 VSS Q1 VSS VSS VDD VDD FF_Q1 sky130_fd_sc_hd__dfxtp_1
XFF2 VSS Q2 VSS VSS VDD VDD FF_Q2 sky130_fd_sc_hd__dfxtp_1
XFF3 VSS Q3 VSS VSS VDD VDD FF_Q3 sky130_fd_sc_hd__dfxtp_1
CQ0 Q0 VSS 12f
CQ1 Q1 VSS 12f
CQ2 Q2 VSS 12f
CQ3 Q3 VSS 12f

.save v(vdd) v(sae) v(q0) v(q1) v(q2) v(q3) v(bl0) v(blb0)

.control
set num_threads=1
tran 5p 30n
write model_slice.raw
.endc
