* sram16x16 whole macro, checkerboard and inverse patterns at 200 MHz
.include ../spice/sram16x16.spice
.include macro_io.sp

* SUPPLIES
* The macro has its own source so that its read energy can be taken alone.
Vdd VDD 0 {vdd}
Vbench VBENCH 0 {vdd}

* MACRO
Xdut CLK RST_N EN WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD 0 sram16x16

* SAVED NODES
.save v(vdd) i(vdd) v(clk) v(rst_n)
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
.save v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.save v(xdut.bl0) v(xdut.bl1) v(xdut.bl2) v(xdut.bl3) v(xdut.bl4) v(xdut.bl5) v(xdut.bl6) v(xdut.bl7)
.save v(xdut.bl8) v(xdut.bl9) v(xdut.bl10) v(xdut.bl11) v(xdut.bl12) v(xdut.bl13) v(xdut.bl14) v(xdut.bl15)
.save v(xdut.blb0) v(xdut.blb1) v(xdut.blb2) v(xdut.blb3) v(xdut.blb4) v(xdut.blb5) v(xdut.blb6) v(xdut.blb7)
.save v(xdut.blb8) v(xdut.blb9) v(xdut.blb10) v(xdut.blb11) v(xdut.blb12) v(xdut.blb13) v(xdut.blb14) v(xdut.blb15)
.save v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7)
.save v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
.save v(xdut.sae) v(xdut.done) v(xdut.pre_b) v(xdut.rpre_b) v(xdut.rwl) v(xdut.wen)

* KLU and device bypass cut the run time by eight. With a 100 ps maximum step, trtol=1 keeps
* the edges within 1 ps of a 20 ps maximum step; the default trtol put them 5 % late.
.options klu bypass=1 trtol=1

.control
set num_threads=1
tran 100p 337n
write macro.raw
.endc
.end
