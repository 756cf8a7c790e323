sa_noise: input-referred noise of the col_slice4 sense amplifier from two noise analyses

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

* BITLINE SOURCES
* Each bitline is held at VDD through 5 kohm, as the offset bench holds it with no split.
* VSPLITBL0 is the input of both analyses, so a split of 1 V on BL0 is the unit of gain.
VSPLITBL0 SPLIT_BL0 VSS DC {vdd} AC 1
VSPLITBLB0 SPLIT_BLB0 VSS DC {vdd}
RSPLITBL0 SPLIT_BL0 BL0 5k
RSPLITBLB0 SPLIT_BLB0 BLB0 5k
RSPLITBL1 VDD BL1 5k
RSPLITBLB1 VDD BLB1 5k
RSPLITBL2 VDD BL2 5k
RSPLITBLB2 VDD BLB2 5k
RSPLITBL3 VDD BL3 5k
RSPLITBLB3 VDD BLB3 5k

* CONTROL
* precharge off; SAE starts low and is raised between the two analyses
VPRE PRE_SOURCE VSS DC {vdd}
XPREBUF PRE_SOURCE VSS VSS VDD VDD PRE_B sky130_fd_sc_hd__buf_4
CPREREST PRE_B VSS 60f
VSAE SAE_SOURCE VSS DC 0
XSAEBUF SAE_SOURCE VSS VSS VDD VDD SAE sky130_fd_sc_hd__buf_4
CSAEREST SAE VSS 75f

* OUTPUT LOADS
XFF0 VSS Q0 VSS VSS VDD VDD FF_Q0 sky130_fd_sc_hd__dfxtp_1
XFF1 VSS Q1 VSS VSS VDD VDD FF_Q1 sky130_fd_sc_hd__dfxtp_1
XFF2 VSS Q2 VSS VSS VDD VDD FF_Q2 sky130_fd_sc_hd__dfxtp_1
XFF3 VSS Q3 VSS VSS VDD VDD FF_Q3 sky130_fd_sc_hd__dfxtp_1
CQ0 Q0 VSS 10f
CQ1 Q1 VSS 10f
CQ2 Q2 VSS 10f
CQ3 Q3 VSS 10f

.control
set num_threads=1
op
let supply = v(vdd)
print v(xdut.xs0.xsa.out) v(xdut.xs0.xsa.outb) v(xdut.xs0.xsa.tail)
noise v(xdut.xs0.xsa.out, xdut.xs0.xsa.outb) vsplitbl0 dec 20 1e6 1e12
print noise2.onoise_total
let gain = noise1.onoise_spectrum[0] / noise1.inoise_spectrum[0]
print gain
alter vsae dc = 1.8
op
print v(xdut.xs0.xsa.out) v(xdut.xs0.xsa.outb) v(xdut.xs0.xsa.tail)
noise v(xdut.xs0.xsa.out, xdut.xs0.xsa.outb) vsplitbl0 dec 20 1e6 1e12
print noise4.onoise_total
.endc

.end
