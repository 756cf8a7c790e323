* sram16x16 standby supply current with CLK low and the macro idle
.include ../spice/sram16x16.spice

* SUPPLIES
* The macro has its own source, so that its current is taken alone.
Vdd VDD 0 {vdd}
Vbench VBENCH 0 {vdd}

* INPUTS
* Reset for 3 ns, then CLK, EN, WE, A and D held low through kit buffers
Vrst_n RST_N_S 0 PWL(0 0 3n 0 3.1n {vdd})
Xdrive_rst_n RST_N_S 0 0 VBENCH VBENCH RST_N sky130_fd_sc_hd__buf_2
Xdrive_clk 0 0 0 VBENCH VBENCH CLK sky130_fd_sc_hd__buf_2
Xdrive_low 0 0 0 VBENCH VBENCH LOW sky130_fd_sc_hd__buf_4

* MACRO
Xdut CLK RST_N LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD 0 sram16x16

* OUTPUT LOADS
Cload0 Q0 0 10f
Cload1 Q1 0 10f
Cload2 Q2 0 10f
Cload3 Q3 0 10f
Cload4 Q4 0 10f
Cload5 Q5 0 10f
Cload6 Q6 0 10f
Cload7 Q7 0 10f
Cload8 Q8 0 10f
Cload9 Q9 0 10f
Cload10 Q10 0 10f
Cload11 Q11 0 10f
Cload12 Q12 0 10f
Cload13 Q13 0 10f
Cload14 Q14 0 10f
Cload15 Q15 0 10f

.save v(vdd) i(vdd)
.options klu

* The precharge and latch currents of the reset have died out by 40 ns, and every node is
* still from there on.
.control
set num_threads=1
tran 100p 60n
meas tran standby_current avg i(vdd) from=40n to=60n
meas tran early_current avg i(vdd) from=20n to=40n
let leakage_ua = -1e6 * standby_current
let early_ua = -1e6 * early_current
echo "leakage_ua = $&leakage_ua"
echo "leakage_early_ua = $&early_ua"
.endc

.end
