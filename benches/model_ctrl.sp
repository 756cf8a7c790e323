* model_ctrl: sequencer CLK to WL with the macro's loads

* SUPPLIES
VDD VDD 0 {vdd}
VSS VSS 0 0
VBENCH VBENCH 0 {vdd}

* SEQUENCER
XCTRL CLK RST_N EN WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ DONE WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL PRE_B RPRE_B WEN
+ DW0 DW1 DW2 DW3 DW4 DW5 DW6 DW7 DW8 DW9 DW10 DW11 DW12 DW13 DW14 DW15 VDD VSS sram_ctrl

* LOADS
* The array loads the wordlines with its row lines and access gates. Its bitlines are held at
* VDD, so no column moves and the run stays short.
XARRAY VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS array16x16
* the replica loads RWL and RPRE_B and returns DONE
XREPLICA RWL RPRE_B SAE DONE VDD VSS replica_sae
* The slices are left out, so PRE_B, WEN, DW and SAE carry their wires alone: none of these
* lines is on the path from CLK to a wordline.

.save v(vdd) v(clk) v(wl0) v(wl1) v(rwl) v(pre_b) v(done)

.options klu bypass=1 trtol=1

.control
set num_threads=1
tran 100p 15n
write model_ctrl.raw
.endc
