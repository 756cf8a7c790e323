* sram16x16 write with CLK held high for 10 us, SAE must stay low and Q must hold
* The sequencer, the replica and one col_slice4 with four cells of row 0 form the read and write
* path of columns 0 to 3. The other wordlines carry their row load only.

* SUPPLIES
Vdd VDD 0 {vdd}
Vbench VBENCH 0 {vdd}

* INPUTS
* cycle 1 at 10 ns writes 0101 to word 0, cycle 2 at 20 ns reads it back, cycle 3 at 30 ns
* writes 1010 with CLK high until 10.03 us
Vclk CLK_S 0 PWL(0 0 10n 0 10.1n {vdd} 15n {vdd} 15.1n 0 20n 0 20.1n {vdd} 25n {vdd} 25.1n 0
+ 30n 0 30.1n {vdd} 10030n {vdd} 10030.1n 0)
Vrst_n RST_N_S 0 PWL(0 0 3n 0 3.1n {vdd})
Ven EN_S 0 PWL(0 0 2.5n 0 2.6n {vdd})
Vwe WE_S 0 PWL(0 0 2.5n 0 2.6n {vdd} 12.5n {vdd} 12.6n 0 22.5n 0 22.6n {vdd})
Vd0 D0_S 0 PWL(0 0 2.5n 0 2.6n {vdd} 22.5n {vdd} 22.6n 0)
Vd1 D1_S 0 PWL(0 0 22.5n 0 22.6n {vdd})
Vd2 D2_S 0 PWL(0 0 2.5n 0 2.6n {vdd} 22.5n {vdd} 22.6n 0)
Vd3 D3_S 0 PWL(0 0 22.5n 0 22.6n {vdd})
Xdrive_clk CLK_S 0 0 VBENCH VBENCH CLK sky130_fd_sc_hd__buf_2
Xdrive_rst_n RST_N_S 0 0 VBENCH VBENCH RST_N sky130_fd_sc_hd__buf_2
Xdrive_en EN_S 0 0 VBENCH VBENCH EN sky130_fd_sc_hd__buf_2
Xdrive_we WE_S 0 0 VBENCH VBENCH WE sky130_fd_sc_hd__buf_2
Xdrive_d0 D0_S 0 0 VBENCH VBENCH D0 sky130_fd_sc_hd__buf_2
Xdrive_d1 D1_S 0 0 VBENCH VBENCH D1 sky130_fd_sc_hd__buf_2
Xdrive_d2 D2_S 0 0 VBENCH VBENCH D2 sky130_fd_sc_hd__buf_2
Xdrive_d3 D3_S 0 0 VBENCH VBENCH D3 sky130_fd_sc_hd__buf_2
* address 0 and the unused data bits
Xdrive_low 0 0 0 VBENCH VBENCH LOW sky130_fd_sc_hd__buf_2

* SEQUENCER AND REPLICA
Xctrl CLK RST_N EN WE LOW LOW LOW LOW D0 D1 D2 D3 LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW
+ DONE WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL PRE_B RPRE_B WEN
+ DW0 DW1 DW2 DW3 DW4 DW5 DW6 DW7 DW8 DW9 DW10 DW11 DW12 DW13 DW14 DW15 VDD 0 sram_ctrl
Xreplica RWL RPRE_B SAE DONE VDD 0 replica_sae

* COLUMNS 0 TO 3
Xcell0 BL0 BLB0 WL0 VDD 0 bitcell
Xcell1 BL1 BLB1 WL0 VDD 0 bitcell
Xcell2 BL2 BLB2 WL0 VDD 0 bitcell
Xcell3 BL3 BLB3 WL0 VDD 0 bitcell
Xslice BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 PRE_B WEN DW0 DW1 DW2 DW3 SAE Q0 Q1 Q2 Q3 VDD 0 col_slice4

* LOADS
* bitlines: 15 other cells' access junctions (about 0.3 fF each) and 40 um of wire (8 fF)
Cbl0 BL0 0 12.5f
Cbl1 BL1 0 12.5f
Cbl2 BL2 0 12.5f
Cbl3 BL3 0 12.5f
Cblb0 BLB0 0 12.5f
Cblb1 BLB1 0 12.5f
Cblb2 BLB2 0 12.5f
Cblb3 BLB3 0 12.5f
* wordlines: 32 access gates (about 0.8 fF each), 56 um of row at the 3.5 um column pitch and
* 10 um to the array (13.2 fF); WL0 has 28 gates here, as four cells are drawn
Cwl0 WL0 0 35.6f
Cwl1 WL1 0 38.8f
Cwl2 WL2 0 38.8f
Cwl3 WL3 0 38.8f
Cwl4 WL4 0 38.8f
Cwl5 WL5 0 38.8f
Cwl6 WL6 0 38.8f
Cwl7 WL7 0 38.8f
Cwl8 WL8 0 38.8f
Cwl9 WL9 0 38.8f
Cwl10 WL10 0 38.8f
Cwl11 WL11 0 38.8f
Cwl12 WL12 0 38.8f
Cwl13 WL13 0 38.8f
Cwl14 WL14 0 38.8f
Cwl15 WL15 0 38.8f
* the other 12 slices on PRE_B, WEN and SAE (three quarters of their gates and of 10 + 65 um of
* wire across the four drawn slices); RWL, RPRE_B and DONE over the array, 10 + 56 um
Cpre PRE_B 0 78.8f
Cwen WEN 0 98.8f
Csae SAE 0 88.8f
Crwl RWL 0 13.2f
Crpre RPRE_B 0 13.2f
Cdone DONE 0 13.2f
* outputs: a flop's D pin and 10 fF
Cq0 Q0 0 11.7f
Cq1 Q1 0 11.7f
Cq2 Q2 0 11.7f
Cq3 Q3 0 11.7f

.save v(clk) v(sae) v(q0) v(q1) v(q2) v(q3) v(vdd) v(xreplica.rbl)

* The high phase is quiet, so the time step may grow to 1 ns there.
.options klu

.control
set num_threads=1
tran 1n 10040n
meas tran supply find v(vdd) at=10029n
meas tran sae_peak max v(sae) from=31n to=10030n
meas tran rbl_low min v(xreplica.rbl) from=31n to=10030n
meas tran q0_read find v(q0) at=29n
meas tran q1_read find v(q1) at=29n
meas tran q0_end find v(q0) at=10039n
meas tran q1_end find v(q1) at=10039n
let sae_peak_mv = 1000 * sae_peak
let rbl_low_mv = 1000 * rbl_low
let q_held = (q0_read gt 0.8*supply) & (q1_read lt 0.2*supply) & (q0_end gt 0.8*supply) & (q1_end lt 0.2*supply)
echo "sae_peak_mv = $&sae_peak_mv"
echo "rbl_low_mv = $&rbl_low_mv"
echo "q_held = $&q_held"
.endc
.end
