* model_macro: two writes and two reads of the whole macro, the reference for the model's access time

* SUPPLIES
VDD VDD 0 {vdd}
VSS VSS 0 0
VBENCH VBENCH 0 {vdd}

* MACRO
XDUT CLK RST_N EN WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSS sram16x16

* OUTPUT LOADS
* a flop's D pin and 10 fF on every Q, as in the macro bench
XLOAD0 VSS Q0 VSS VSS VBENCH VBENCH QLOAD0 sky130_fd_sc_hd__dfxtp_1
XLOAD1 VSS Q1 VSS VSS VBENCH VBENCH QLOAD1 sky130_fd_sc_hd__dfxtp_1
XLOAD2 VSS Q2 VSS VSS VBENCH VBENCH QLOAD2 sky130_fd_sc_hd__dfxtp_1
XLOAD3 VSS Q3 VSS VSS VBENCH VBENCH QLOAD3 sky130_fd_sc_hd__dfxtp_1
XLOAD4 VSS Q4 VSS VSS VBENCH VBENCH QLOAD4 sky130_fd_sc_hd__dfxtp_1
XLOAD5 VSS Q5 VSS VSS VBENCH VBENCH QLOAD5 sky130_fd_sc_hd__dfxtp_1
XLOAD6 VSS Q6 VSS VSS VBENCH VBENCH QLOAD6 sky130_fd_sc_hd__dfxtp_1
XLOAD7 VSS Q7 VSS VSS VBENCH VBENCH QLOAD7 sky130_fd_sc_hd__dfxtp_1
XLOAD8 VSS Q8 VSS VSS VBENCH VBENCH QLOAD8 sky130_fd_sc_hd__dfxtp_1
XLOAD9 VSS Q9 VSS VSS VBENCH VBENCH QLOAD9 sky130_fd_sc_hd__dfxtp_1
XLOAD10 VSS Q10 VSS VSS VBENCH VBENCH QLOAD10 sky130_fd_sc_hd__dfxtp_1
XLOAD11 VSS Q11 VSS VSS VBENCH VBENCH QLOAD11 sky130_fd_sc_hd__dfxtp_1
XLOAD12 VSS Q12 VSS VSS VBENCH VBENCH QLOAD12 sky130_fd_sc_hd__dfxtp_1
XLOAD13 VSS Q13 VSS VSS VBENCH VBENCH QLOAD13 sky130_fd_sc_hd__dfxtp_1
XLOAD14 VSS Q14 VSS VSS VBENCH VBENCH QLOAD14 sky130_fd_sc_hd__dfxtp_1
XLOAD15 VSS Q15 VSS VSS VBENCH VBENCH QLOAD15 sky130_fd_sc_hd__dfxtp_1
CLOAD0 Q0 VSS 10f
CLOAD1 Q1 VSS 10f
CLOAD2 Q2 VSS 10f
CLOAD3 Q3 VSS 10f
CLOAD4 Q4 VSS 10f
CLOAD5 Q5 VSS 10f
CLOAD6 Q6 VSS 10f
CLOAD7 Q7 VSS 10f
CLOAD8 Q8 VSS 10f
CLOAD9 Q9 VSS 10f
CLOAD10 Q10 VSS 10f
CLOAD11 Q11 VSS 10f
CLOAD12 Q12 VSS 10f
CLOAD13 Q13 VSS 10f
CLOAD14 Q14 VSS 10f
CLOAD15 Q15 VSS 10f

.save v(vdd) v(clk) v(xdut.sae) v(xdut.wl0) v(xdut.wl1)
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
.save v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

* the macro bench's own settings, so both time the access alike
.options klu bypass=1 trtol=1

.control
set num_threads=1
tran 100p 38n
write model_macro.raw
.endc
