* setup: the sequencer's inputs moving at the datasheet's setup and hold times

* SUPPLIES
VDD VDD 0 {vdd}
VSS VSS 0 0

* TIMING
* The input sources move skew later than the setup time and skew earlier than the hold time,
* so that the buffers' unequal loads cannot make the test easier than the datasheet.
.param period=5n setup_time=2.5n hold_time=1n skew=100p edge=100p

* INPUTS
* Rising edges every 5 ns from 5 ns. The first access has its inputs from the start and is the
* reference. Each later access arrives at the setup time, and between accesses the pins hold
* other values from the hold time on: idle with EN low, which moves the enable path, or another
* row of the other kind of access, which lights that row if a latch is still open. The data
* inputs take the complement of each access's data.
* access   1 2 3 4  5 6 7  8 9 10
* address  0 0 0 12 4 8 15 5 10 0
* kind     R R W R  W R W  R W R
* data     0 1 1 0  0 1 1  0 0 1
Vclk CLK_S 0 PULSE(0 {vdd} {period} {edge} {edge} {period/2-edge} {period})
Vrst_n RST_N_S 0 PWL(0 0 3n 0 {3n+edge} {vdd})
Ven EN_S 0 PWL(0 {vdd} {1*period+hold_time-skew} {vdd} {1*period+hold_time-skew+edge} 0
+ {2*period-setup_time+skew} 0 {2*period-setup_time+skew+edge} {vdd} {3*period+hold_time-skew}
+ {vdd} {3*period+hold_time-skew+edge} 0 {4*period-setup_time+skew} 0
+ {4*period-setup_time+skew+edge} {vdd} {5*period+hold_time-skew} {vdd}
+ {5*period+hold_time-skew+edge} 0 {6*period-setup_time+skew} 0 {6*period-setup_time+skew+edge}
+ {vdd} {8*period+hold_time-skew} {vdd} {8*period+hold_time-skew+edge} 0
+ {9*period-setup_time+skew} 0 {9*period-setup_time+skew+edge} {vdd})
Vwe WE_S 0 PWL(0 0 {2*period+hold_time-skew} 0 {2*period+hold_time-skew+edge} {vdd}
+ {3*period+hold_time-skew} {vdd} {3*period+hold_time-skew+edge} 0 {5*period-setup_time+skew} 0
+ {5*period-setup_time+skew+edge} {vdd} {5*period+hold_time-skew} {vdd}
+ {5*period+hold_time-skew+edge} 0 {7*period-setup_time+skew} 0 {7*period-setup_time+skew+edge}
+ {vdd} {7*period+hold_time-skew} {vdd} {7*period+hold_time-skew+edge} 0
+ {8*period+hold_time-skew} 0 {8*period+hold_time-skew+edge} {vdd} {9*period+hold_time-skew}
+ {vdd} {9*period+hold_time-skew+edge} 0 {10*period+hold_time-skew} 0
+ {10*period+hold_time-skew+edge} {vdd})
Vd D_S 0 PWL(0 0 {1*period+hold_time-skew} 0 {1*period+hold_time-skew+edge} {vdd}
+ {2*period+hold_time-skew} {vdd} {2*period+hold_time-skew+edge} 0 {3*period-setup_time+skew} 0
+ {3*period-setup_time+skew+edge} {vdd} {3*period+hold_time-skew} {vdd}
+ {3*period+hold_time-skew+edge} 0 {4*period+hold_time-skew} 0 {4*period+hold_time-skew+edge}
+ {vdd} {5*period-setup_time+skew} {vdd} {5*period-setup_time+skew+edge} 0
+ {5*period+hold_time-skew} 0 {5*period+hold_time-skew+edge} {vdd} {6*period+hold_time-skew}
+ {vdd} {6*period+hold_time-skew+edge} 0 {7*period-setup_time+skew} 0
+ {7*period-setup_time+skew+edge} {vdd} {7*period+hold_time-skew} {vdd}
+ {7*period+hold_time-skew+edge} 0 {8*period+hold_time-skew} 0 {8*period+hold_time-skew+edge}
+ {vdd} {9*period-setup_time+skew} {vdd} {9*period-setup_time+skew+edge} 0
+ {9*period+hold_time-skew} 0 {9*period+hold_time-skew+edge} {vdd} {10*period+hold_time-skew}
+ {vdd} {10*period+hold_time-skew+edge} 0)
Va0 A0_S 0 PWL(0 0 {1*period+hold_time-skew} 0 {1*period+hold_time-skew+edge} {vdd}
+ {2*period-setup_time+skew} {vdd} {2*period-setup_time+skew+edge} 0 {2*period+hold_time-skew}
+ 0 {2*period+hold_time-skew+edge} {vdd} {3*period-setup_time+skew} {vdd}
+ {3*period-setup_time+skew+edge} 0 {3*period+hold_time-skew} 0 {3*period+hold_time-skew+edge}
+ {vdd} {4*period-setup_time+skew} {vdd} {4*period-setup_time+skew+edge} 0
+ {4*period+hold_time-skew} 0 {4*period+hold_time-skew+edge} {vdd} {5*period-setup_time+skew}
+ {vdd} {5*period-setup_time+skew+edge} 0 {5*period+hold_time-skew} 0
+ {5*period+hold_time-skew+edge} {vdd} {6*period-setup_time+skew} {vdd}
+ {6*period-setup_time+skew+edge} 0 {7*period-setup_time+skew} 0
+ {7*period-setup_time+skew+edge} {vdd} {7*period+hold_time-skew} {vdd}
+ {7*period+hold_time-skew+edge} 0 {8*period-setup_time+skew} 0 {8*period-setup_time+skew+edge}
+ {vdd} {9*period-setup_time+skew} {vdd} {9*period-setup_time+skew+edge} 0
+ {9*period+hold_time-skew} 0 {9*period+hold_time-skew+edge} {vdd} {10*period-setup_time+skew}
+ {vdd} {10*period-setup_time+skew+edge} 0 {10*period+hold_time-skew} 0
+ {10*period+hold_time-skew+edge} {vdd})
Va1 A1_S 0 PWL(0 0 {1*period+hold_time-skew} 0 {1*period+hold_time-skew+edge} {vdd}
+ {2*period-setup_time+skew} {vdd} {2*period-setup_time+skew+edge} 0 {2*period+hold_time-skew}
+ 0 {2*period+hold_time-skew+edge} {vdd} {3*period-setup_time+skew} {vdd}
+ {3*period-setup_time+skew+edge} 0 {3*period+hold_time-skew} 0 {3*period+hold_time-skew+edge}
+ {vdd} {4*period-setup_time+skew} {vdd} {4*period-setup_time+skew+edge} 0
+ {4*period+hold_time-skew} 0 {4*period+hold_time-skew+edge} {vdd} {5*period-setup_time+skew}
+ {vdd} {5*period-setup_time+skew+edge} 0 {5*period+hold_time-skew} 0
+ {5*period+hold_time-skew+edge} {vdd} {6*period-setup_time+skew} {vdd}
+ {6*period-setup_time+skew+edge} 0 {7*period-setup_time+skew} 0
+ {7*period-setup_time+skew+edge} {vdd} {8*period-setup_time+skew} {vdd}
+ {8*period-setup_time+skew+edge} 0 {9*period-setup_time+skew} 0
+ {9*period-setup_time+skew+edge} {vdd} {10*period-setup_time+skew} {vdd}
+ {10*period-setup_time+skew+edge} 0 {10*period+hold_time-skew} 0
+ {10*period+hold_time-skew+edge} {vdd})
Va2 A2_S 0 PWL(0 0 {1*period+hold_time-skew} 0 {1*period+hold_time-skew+edge} {vdd}
+ {2*period-setup_time+skew} {vdd} {2*period-setup_time+skew+edge} 0 {2*period+hold_time-skew}
+ 0 {2*period+hold_time-skew+edge} {vdd} {3*period-setup_time+skew} {vdd}
+ {3*period-setup_time+skew+edge} 0 {4*period-setup_time+skew} 0
+ {4*period-setup_time+skew+edge} {vdd} {4*period+hold_time-skew} {vdd}
+ {4*period+hold_time-skew+edge} 0 {5*period-setup_time+skew} 0 {5*period-setup_time+skew+edge}
+ {vdd} {6*period-setup_time+skew} {vdd} {6*period-setup_time+skew+edge} 0
+ {7*period-setup_time+skew} 0 {7*period-setup_time+skew+edge} {vdd} {7*period+hold_time-skew}
+ {vdd} {7*period+hold_time-skew+edge} 0 {8*period-setup_time+skew} 0
+ {8*period-setup_time+skew+edge} {vdd} {9*period-setup_time+skew} {vdd}
+ {9*period-setup_time+skew+edge} 0 {9*period+hold_time-skew} 0 {9*period+hold_time-skew+edge}
+ {vdd} {10*period-setup_time+skew} {vdd} {10*period-setup_time+skew+edge} 0
+ {10*period+hold_time-skew} 0 {10*period+hold_time-skew+edge} {vdd})
Va3 A3_S 0 PWL(0 0 {1*period+hold_time-skew} 0 {1*period+hold_time-skew+edge} {vdd}
+ {2*period-setup_time+skew} {vdd} {2*period-setup_time+skew+edge} 0 {2*period+hold_time-skew}
+ 0 {2*period+hold_time-skew+edge} {vdd} {3*period-setup_time+skew} {vdd}
+ {3*period-setup_time+skew+edge} 0 {4*period-setup_time+skew} 0
+ {4*period-setup_time+skew+edge} {vdd} {5*period-setup_time+skew} {vdd}
+ {5*period-setup_time+skew+edge} 0 {6*period-setup_time+skew} 0
+ {6*period-setup_time+skew+edge} {vdd} {6*period+hold_time-skew} {vdd}
+ {6*period+hold_time-skew+edge} 0 {7*period-setup_time+skew} 0 {7*period-setup_time+skew+edge}
+ {vdd} {8*period-setup_time+skew} {vdd} {8*period-setup_time+skew+edge} 0
+ {9*period-setup_time+skew} 0 {9*period-setup_time+skew+edge} {vdd}
+ {10*period-setup_time+skew} {vdd} {10*period-setup_time+skew+edge} 0
+ {10*period+hold_time-skew} 0 {10*period+hold_time-skew+edge} {vdd})

* INPUT DRIVERS
Xdrive_clk CLK_S VSS VSS VDD VDD CLK sky130_fd_sc_hd__buf_2
Xdrive_rst_n RST_N_S VSS VSS VDD VDD RST_N sky130_fd_sc_hd__buf_2
Xdrive_en EN_S VSS VSS VDD VDD EN sky130_fd_sc_hd__buf_2
Xdrive_we WE_S VSS VSS VDD VDD WE sky130_fd_sc_hd__buf_2
Xdrive_a0 A0_S VSS VSS VDD VDD A0 sky130_fd_sc_hd__buf_2
Xdrive_a1 A1_S VSS VSS VDD VDD A1 sky130_fd_sc_hd__buf_2
Xdrive_a2 A2_S VSS VSS VDD VDD A2 sky130_fd_sc_hd__buf_2
Xdrive_a3 A3_S VSS VSS VDD VDD A3 sky130_fd_sc_hd__buf_2
* one strong driver for the 16 data inputs, about as fast as the single drivers
Xdrive_d D_S VSS VSS VDD VDD D sky130_fd_sc_hd__buf_8
* the macro's 20 um from each pin to the sequencer, the 16 data pins on one node
Cpin_clk CLK VSS 4f
Cpin_rst_n RST_N VSS 4f
Cpin_en EN VSS 4f
Cpin_we WE VSS 4f
Cpin_a0 A0 VSS 4f
Cpin_a1 A1 VSS 4f
Cpin_a2 A2 VSS 4f
Cpin_a3 A3 VSS 4f
Cpin_d D VSS 64f

* SEQUENCER
Xctrl CLK RST_N EN WE A0 A1 A2 A3 D D D D D D D D D D D D D D D D
+ DONE WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL PRE_B RPRE_B WEN
+ DW0 DW1 DW2 DW3 DW4 DW5 DW6 DW7 DW8 DW9 DW10 DW11 DW12 DW13 DW14 DW15 VDD VSS sram_ctrl

* REPLICA
XREPLICA RWL RPRE_B SAE DONE VDD VSS replica_sae

* WORDLINE LOADS
* The macro's 2 fF to the array, then the row line at the 3.5 um column pitch (5.6 fF, 50 ohm,
* 5.6 fF) with the access gates of the row's 16 cells, 12.3 fF of gate charge on the macro's
* schematic at tt, half at each end.
Cwl0 WL0 VSS 13.75f
Rwl0 WL0 WL0_FAR 50
Cwl0_far WL0_FAR VSS 11.75f
Cwl1 WL1 VSS 13.75f
Rwl1 WL1 WL1_FAR 50
Cwl1_far WL1_FAR VSS 11.75f
Cwl2 WL2 VSS 13.75f
Rwl2 WL2 WL2_FAR 50
Cwl2_far WL2_FAR VSS 11.75f
Cwl3 WL3 VSS 13.75f
Rwl3 WL3 WL3_FAR 50
Cwl3_far WL3_FAR VSS 11.75f
Cwl4 WL4 VSS 13.75f
Rwl4 WL4 WL4_FAR 50
Cwl4_far WL4_FAR VSS 11.75f
Cwl5 WL5 VSS 13.75f
Rwl5 WL5 WL5_FAR 50
Cwl5_far WL5_FAR VSS 11.75f
Cwl6 WL6 VSS 13.75f
Rwl6 WL6 WL6_FAR 50
Cwl6_far WL6_FAR VSS 11.75f
Cwl7 WL7 VSS 13.75f
Rwl7 WL7 WL7_FAR 50
Cwl7_far WL7_FAR VSS 11.75f
Cwl8 WL8 VSS 13.75f
Rwl8 WL8 WL8_FAR 50
Cwl8_far WL8_FAR VSS 11.75f
Cwl9 WL9 VSS 13.75f
Rwl9 WL9 WL9_FAR 50
Cwl9_far WL9_FAR VSS 11.75f
Cwl10 WL10 VSS 13.75f
Rwl10 WL10 WL10_FAR 50
Cwl10_far WL10_FAR VSS 11.75f
Cwl11 WL11 VSS 13.75f
Rwl11 WL11 WL11_FAR 50
Cwl11_far WL11_FAR VSS 11.75f
Cwl12 WL12 VSS 13.75f
Rwl12 WL12 WL12_FAR 50
Cwl12_far WL12_FAR VSS 11.75f
Cwl13 WL13 VSS 13.75f
Rwl13 WL13 WL13_FAR 50
Cwl13_far WL13_FAR VSS 11.75f
Cwl14 WL14 VSS 13.75f
Rwl14 WL14 WL14_FAR 50
Cwl14_far WL14_FAR VSS 11.75f
Cwl15 WL15 VSS 13.75f
Rwl15 WL15 WL15_FAR 50
Cwl15_far WL15_FAR VSS 11.75f

* OTHER LOADS
* Gate charge of the four col_slice4 and the macro's wires, from the macro's schematic at tt.
* SAE is estimated from its 16 sense amplifiers' gate area.
Cpre_b PRE_B VSS 68f
Cwen WEN VSS 99f
Csae SAE VSS 115f
* the macro's wires over the array to the replica column
Crwl RWL VSS 13.2f
Crpre_b RPRE_B VSS 13.2f
Cdone DONE VSS 13.2f
Cdw0 DW0 VSS 7.10f
Cdw1 DW1 VSS 7.91f
Cdw2 DW2 VSS 8.72f
Cdw3 DW3 VSS 9.53f
Cdw4 DW4 VSS 10.34f
Cdw5 DW5 VSS 11.15f
Cdw6 DW6 VSS 11.96f
Cdw7 DW7 VSS 12.77f
Cdw8 DW8 VSS 13.58f
Cdw9 DW9 VSS 14.39f
Cdw10 DW10 VSS 15.20f
Cdw11 DW11 VSS 16.01f
Cdw12 DW12 VSS 16.82f
Cdw13 DW13 VSS 17.63f
Cdw14 DW14 VSS 18.44f
Cdw15 DW15 VSS 19.25f

.save v(vdd) v(clk) v(en) v(we) v(a0) v(a1) v(a2) v(a3)
.save v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
.save v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
.save v(rwl) v(wen) v(pre_b) v(done) v(d) v(dw0) v(dw15)

* With a 20 ps maximum step, trtol=1 keeps the edges as a 5 ps step places them.
.options klu bypass=1 trtol=1

.control
set num_threads=1
tran 20p 55n
write setup.raw
.endc

.end
