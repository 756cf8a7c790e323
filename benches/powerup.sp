* sram16x16 power-up, VDD ramp under reset, then the first read must end
.include ../spice/sram16x16.spice

* SUPPLY AND INPUTS
* Every input driver sits on the ramping supply, so no pin is driven above the macro's rail.
Vdd VDD 0 PWL(0 0 100n {vdd})
Vclk CLK_S 0 PWL(0 0 200n 0 200.1n {vdd} 205n {vdd} 205.1n 0)
Vrst_n RST_N_S 0 PWL(0 0 150n 0 150.1n {vdd})
Ven EN_S 0 PWL(0 0 160n 0 160.1n {vdd})
Xdrive_clk CLK_S 0 0 VDD VDD CLK sky130_fd_sc_hd__buf_2
Xdrive_rst_n RST_N_S 0 0 VDD VDD RST_N sky130_fd_sc_hd__buf_2
Xdrive_en EN_S 0 0 VDD VDD EN sky130_fd_sc_hd__buf_2
* Read of word 0: WE, A and D held low by one driver
Xdrive_low 0 0 0 VDD VDD LOW sky130_fd_sc_hd__buf_2

* MACRO
Xdut CLK RST_N EN LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD 0 sram16x16

* OUTPUT LOADS
* 10 fF plus a flop's D pin (about 1.7 fF)
Cq0 Q0 0 11.7f
Cq1 Q1 0 11.7f
Cq2 Q2 0 11.7f
Cq3 Q3 0 11.7f
Cq4 Q4 0 11.7f
Cq5 Q5 0 11.7f
Cq6 Q6 0 11.7f
Cq7 Q7 0 11.7f
Cq8 Q8 0 11.7f
Cq9 Q9 0 11.7f
Cq10 Q10 0 11.7f
Cq11 Q11 0 11.7f
Cq12 Q12 0 11.7f
Cq13 Q13 0 11.7f
Cq14 Q14 0 11.7f
Cq15 Q15 0 11.7f

.save v(vdd) v(clk) v(xdut.done) v(xdut.sae) v(xdut.wl0) v(xdut.rwl) v(xdut.pre_b)

* KLU and device bypass cut the run time by eight; no edge time is measured here.
.options klu bypass=1

.control
set num_threads=1
tran 100p 210n
meas tran supply find v(vdd) at=204.8n
meas tran done_high find v(xdut.done) at=204.8n
meas tran wl_end find v(xdut.wl0) at=204.8n
meas tran rwl_end find v(xdut.rwl) at=204.8n
let ends = (done_high gt 0.5*supply) & (wl_end lt 0.1*supply) & (rwl_end lt 0.1*supply)
echo "read_ends = $&ends"
.endc
.end
