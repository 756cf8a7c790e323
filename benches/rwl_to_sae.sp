rwl_to_sae: replica_sae from the RWL gate to SAE across four column slices, two reads

* SUPPLIES
VDD VDD 0 {vdd}
VSS VSS 0 0

* INPUTS
* Two reads at a 5 ns period, CLK rising at 1 and 6 ns
VCLK CLK_S 0 PWL(0 0 1n 0 1.1n {vdd} 3.5n {vdd} 3.6n 0 6n 0 6.1n {vdd} 8.5n {vdd} 8.6n 0)
VEN EN_S 0 {vdd}
XDRIVE_CLK CLK_S VSS VSS VDD VDD CLK sky130_fd_sc_hd__buf_2
XDRIVE_EN EN_S VSS VSS VDD VDD ENABLE sky130_fd_sc_hd__buf_2
XDRIVE_READ EN_S VSS VSS VDD VDD READ_ENABLE sky130_fd_sc_hd__buf_2

* SEQUENCER GATES
XCLOCK CLK VSS VSS VDD VDD CLOCK sky130_fd_sc_hd__clkbuf_8
XDONE_INV DONE VSS VSS VDD VDD DONE_N sky130_fd_sc_hd__inv_6
XRWL READ_ENABLE DONE_N CLOCK VSS VSS VDD VDD RWL sky130_fd_sc_hd__and3_4
XRPRE READ_ENABLE CLOCK VSS VSS VDD VDD RPRE_B sky130_fd_sc_hd__and2_2
XPRE CLK CLOCK ENABLE VSS VSS VDD VDD PRECHARGE_N sky130_fd_sc_hd__o21ai_4
XPRE_DRIVER PRECHARGE_N VSS VSS VDD VDD PRE_B sky130_fd_sc_hd__inv_16
* the rest of the clock fan-out (wordline, write and latch pins), CLK's data gate, and the 16
* wordline gates on DONE_N
CCLOCK CLOCK VSS 47f
CCLK CLK VSS 4.4f
CDONE_N DONE_N VSS 36f

* WIRES
* RWL over the array, 70 um of met2 at 0.2 fF/um and about 60 ohm; RPRE_B and DONE 66 um each
CRWL RWL VSS 7f
RRWL RWL RWL_FAR 60
CRWL_FAR RWL_FAR VSS 7f
CRPRE_B RPRE_B VSS 13.2f
CDONE DONE VSS 13.2f
* SAE across the four slices, 66 um at 0.2 fF/um
CSAE SAE VSS 13.2f
CPRE_B PRE_B VSS 15f

* REPLICA
XREPLICA RWL_FAR RPRE_B SAE DONE VDD VSS replica_sae

* SENSE ENABLE LOAD
* Four slices in a read: WEN and the data low, bitlines precharged by the slices onto 20 fF each
XSLICE0 BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 PRE_B VSS VSS VSS VSS VSS SAE Q0 Q1 Q2 Q3 VDD VSS col_slice4
XSLICE1 BL4 BL5 BL6 BL7 BLB4 BLB5 BLB6 BLB7 PRE_B VSS VSS VSS VSS VSS SAE Q4 Q5 Q6 Q7 VDD VSS col_slice4
XSLICE2 BL8 BL9 BL10 BL11 BLB8 BLB9 BLB10 BLB11 PRE_B VSS VSS VSS VSS VSS SAE Q8 Q9 Q10 Q11 VDD VSS col_slice4
XSLICE3 BL12 BL13 BL14 BL15 BLB12 BLB13 BLB14 BLB15 PRE_B VSS VSS VSS VSS VSS SAE Q12 Q13 Q14 Q15 VDD VSS col_slice4
CBL0 BL0 VSS 20f
CBL1 BL1 VSS 20f
CBL2 BL2 VSS 20f
CBL3 BL3 VSS 20f
CBL4 BL4 VSS 20f
CBL5 BL5 VSS 20f
CBL6 BL6 VSS 20f
CBL7 BL7 VSS 20f
CBL8 BL8 VSS 20f
CBL9 BL9 VSS 20f
CBL10 BL10 VSS 20f
CBL11 BL11 VSS 20f
CBL12 BL12 VSS 20f
CBL13 BL13 VSS 20f
CBL14 BL14 VSS 20f
CBL15 BL15 VSS 20f
CBLB0 BLB0 VSS 20f
CBLB1 BLB1 VSS 20f
CBLB2 BLB2 VSS 20f
CBLB3 BLB3 VSS 20f
CBLB4 BLB4 VSS 20f
CBLB5 BLB5 VSS 20f
CBLB6 BLB6 VSS 20f
CBLB7 BLB7 VSS 20f
CBLB8 BLB8 VSS 20f
CBLB9 BLB9 VSS 20f
CBLB10 BLB10 VSS 20f
CBLB11 BLB11 VSS 20f
CBLB12 BLB12 VSS 20f
CBLB13 BLB13 VSS 20f
CBLB14 BLB14 VSS 20f
CBLB15 BLB15 VSS 20f

* MEASURES
.tran 5p 10n
.meas tran rwl_sae_first trig v(rwl) val={vdd/2} rise=1 targ v(sae) val={vdd/2} rise=1
.meas tran rwl_sae_second trig v(rwl) val={vdd/2} rise=2 targ v(sae) val={vdd/2} rise=2
.meas tran rwl_done_first trig v(rwl) val={vdd/2} rise=1 targ v(done) val={vdd/2} rise=1
.meas tran rwl_done_second trig v(rwl) val={vdd/2} rise=2 targ v(done) val={vdd/2} rise=2
.meas tran done_edge_first trig v(done) val={0.1*vdd} rise=1 targ v(done) val={0.9*vdd} rise=1
.meas tran done_edge_second trig v(done) val={0.1*vdd} rise=2 targ v(done) val={0.9*vdd} rise=2
.meas tran rwl_sae_ns param='max(rwl_sae_first, rwl_sae_second) * 1e9'
.meas tran rwl_done_ns param='max(rwl_done_first, rwl_done_second) * 1e9'
.meas tran done_rise_ns param='max(done_edge_first, done_edge_second) * 1e9'

.save v(rwl) v(rwl_far) v(rpre_b) v(sae) v(done) v(xreplica.rbl) v(clock)
.options klu

.end
