* col_slice4 supply current in a held write, SAE low
* Columns 0 and 1 write 0 (BL low), columns 2 and 3 write 1 (BLB low).

* SUPPLIES
* The slice has its own source, so the drivers' current stays out of the figure.
Vslice VDD 0 {vdd}
Vbench VBENCH 0 {vdd}

* INPUTS
* precharge ends at 1 ns and WEN rises at 2 ns; DW is set from the start and SAE stays low
Vpre PRE_B_S 0 PWL(0 0 1n 0 1.1n {vdd})
Vwen WEN_S 0 PWL(0 0 2n 0 2.1n {vdd})
Xdrive_pre PRE_B_S 0 0 VBENCH VBENCH PRE_B sky130_fd_sc_hd__buf_4
Xdrive_wen WEN_S 0 0 VBENCH VBENCH WEN sky130_fd_sc_hd__buf_4
Xdrive_sae 0 0 0 VBENCH VBENCH SAE sky130_fd_sc_hd__buf_4
Xdrive_dw0 0 0 0 VBENCH VBENCH DW0 sky130_fd_sc_hd__buf_2
Xdrive_dw1 0 0 0 VBENCH VBENCH DW1 sky130_fd_sc_hd__buf_2
Xdrive_dw2 VBENCH 0 0 VBENCH VBENCH DW2 sky130_fd_sc_hd__buf_2
Xdrive_dw3 VBENCH 0 0 VBENCH VBENCH DW3 sky130_fd_sc_hd__buf_2

* SLICE UNDER TEST
Xslice BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 PRE_B WEN DW0 DW1 DW2 DW3 SAE Q0 Q1 Q2 Q3 VDD 0 col_slice4

* LOADS
* Bitlines take the 20 fF of the array's estimated bitline. A capacitor sets only how fast the
* write settles, and the cells' own leakage is left to the array, so the figure is the slice's.
Cbl0 BL0 0 20f
Cbl1 BL1 0 20f
Cbl2 BL2 0 20f
Cbl3 BL3 0 20f
Cblb0 BLB0 0 20f
Cblb1 BLB1 0 20f
Cblb2 BLB2 0 20f
Cblb3 BLB3 0 20f
* the other 12 slices on PRE_B, WEN and SAE (three quarters of their gates and wire)
Cpre PRE_B 0 78.8f
Cwen WEN 0 98.8f
Csae SAE 0 88.8f
* data lines: 10 um of wire each
Cdw0 DW0 0 2f
Cdw1 DW1 0 2f
Cdw2 DW2 0 2f
Cdw3 DW3 0 2f
* outputs: a flop's D pin and 10 fF
Cq0 Q0 0 11.7f
Cq1 Q1 0 11.7f
Cq2 Q2 0 11.7f
Cq3 Q3 0 11.7f

.save v(vdd) v(sae) v(wen) v(bl0) v(blb2) i(vslice)

.control
set num_threads=1
tran 10p 100n
meas tran supply find v(vdd) at=100n
meas tran bl_low max v(bl0) from=60n to=100n
meas tran blb_low max v(blb2) from=60n to=100n
meas tran sae_high max v(sae) from=60n to=100n
meas tran slice_current avg i(vslice) from=60n to=100n

* The window starts 58 ns after WEN. OUT or OUTB falls to about 0.8 V through its access device
* within 10 ns and then drifts lower, so its junction current has died down by then.
let write_current_ua = -1e6 * slice_current
let write_held = (bl_low lt 0.1 * supply) & (blb_low lt 0.1 * supply) & (sae_high lt 0.1 * supply)
echo "write_current_ua = $&write_current_ua"
echo "write_held = $&write_held"
.endc

.end
