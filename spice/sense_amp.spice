* Footswitched PMOS-accessed voltage-latched sense amplifier with SAE-gated SR latch

.subckt sense_amp BL BLB PRE_B SAE Q VDD VSS

* ACCESS DEVICES
* The gates take ACCESS, a local copy of SAE, so their width does not load the SAE line. At
* 0.42 um the latch nodes lagged a falling bitline by about 0.15 ns at ss (about 22 fF on OUT),
* and a split still arriving at SAE reached the latch only in part. 1 um follows it within
* about 60 ps.
XPACCBL OUT ACCESS BL VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPACCBLB OUTB ACCESS BLB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LATCH PRECHARGE
* Through the access devices alone, the low output was still 0.2 V below the other one at the
* next wordline of a 5 ns cycle at sf, and the read after it went wrong. Each output now has a
* pull-up to VDD that conducts only while SAE is low, to stay off the active latch, and PRE_B is
* low, to stay off the bitline transfer. Two 0.42/0.15 in series bring the low output to within
* 0.1 V of VDD 1.2 to 1.4 ns after SAE falls at ss and sf.
XPPCHSAE PCH_OUT SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.105 as=0.1344 pd=0.92 ps=1.06
XPPCHOUT OUT PRE_B PCH_OUT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.105 pd=1.42 ps=0.92
XPPCHSAEB PCH_OUTB SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.105 as=0.1344 pd=0.92 ps=1.06
XPPCHOUTB OUTB PRE_B PCH_OUTB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.105 pd=1.42 ps=0.92

* LATCH
* each side is two nfet 2/0.25 in parallel (1 um2; 4 um is not a characterised width) for
* matching: 6.75 mV sigma VT a device against 23.4 mV at 1/0.15 (mismatch table); L 0.5 at
* 2/0.5 resolved in 1.2 ns at ss against the 0.5 ns budget, L 0.25 in 0.4 ns
XNLATOUT0 OUT OUTB TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNLATOUT1 OUT OUTB TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNLATOUTB0 OUTB OUT TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNLATOUTB1 OUTB OUT TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pfet 2/0.25 (0.5 um2, 8.1 mV sigma VT, mismatch table), half the nfet area because it
* conducts only once the split has grown; 1/0.25 left the winning output 0.12 ns slower to
* recover at ss
XPLATOUT OUT OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPLATOUTB OUTB OUT VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* FOOTSWITCH
* 3/0.15 (W/L 20) against 16 for one latch side, so the tail does not starve the latch; wider
* gains little (Design Analysis of Latch-Type Sense Amplifiers for SRAMs, section 4.2)
XNFOOT TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* OUTPUT SENSING INVERTERS
* skewed to a low trip point, so the common-mode dip of both outputs at SAE does not set and
* reset at once; equal on both sides to keep the latch load balanced
XPSENOUT OUT_LOW OUT SENSE_SUPPLY VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNSENOUT OUT_LOW OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPSENOUTB OUTB_LOW OUTB SENSE_SUPPLY VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNSENOUTB OUTB_LOW OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* SENSING SUPPLY SWITCH
* In a write the access device leaves OUT or OUTB near 0.8 V, where a sensing inverter would
* conduct for the whole write. The shared header opens only while SAE is high. With SAE low the
* sensing outputs can only be held low, which is their idle state, so nothing races at SAE's rise.
* The SAE inverter takes the place of the access gates on SAE (1.68 um either way), so the SAE
* line keeps its load.
XPSAEB SAE_B SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNSAEB SAE_B SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* twice a sensing pfet, so the header costs the rising sensing output little
XPSENHEAD SENSE_SUPPLY SAE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ACCESS DRIVER
* Isolation is a sharp edge two inverters after SAE, once the footswitch has begun to pull, so
* the latch follows the bitlines up to that edge whatever the slope of SAE.
XPACCDRV ACCESS SAE_B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNACCDRV ACCESS SAE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* SET AND RESET GATES
* NAND2 with SAE: a write leaves OUT or OUTB near 0.5 V while SAE is low, and the gate keeps it
* away from the SR latch, so Q holds across writes
XPSETSAE SET_B SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPSETOUT SET_B OUTB_LOW VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNSETOUT SET_B OUTB_LOW NSET VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNSETSAE NSET SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPRSTSAE RESET_B SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPRSTOUT RESET_B OUT_LOW VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNRSTOUT RESET_B OUT_LOW NRESET VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNRSTSAE NRESET SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* SR LATCH
* NAND pair. With 0.42 um pfets the latch took 270 to 300 ps of SAE to Q at ss and sf
* (extracted column bench). Only the set pfets and the HOLD_QB pull-down stack are on the path
* to Q, so they are 0.84 um, and the feedback pfets and the HOLD_Q stack stay at 0.42 um to
* keep HOLD_QB, HOLD_Q and SET_B light.
XPHOLDQ HOLD_Q SET_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPHOLDQFB HOLD_Q HOLD_QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNHOLDQFB HOLD_Q HOLD_QB NHOLDQ VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNHOLDQ NHOLDQ SET_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPHOLDQB HOLD_QB RESET_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPHOLDQBFB HOLD_QB HOLD_Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNHOLDQBFB HOLD_QB HOLD_Q NHOLDQB VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNHOLDQB NHOLDQB RESET_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Q DRIVER
* drives a dfxtp_1 D pin, 10 fF and 4 fF of wire (about 16 fF). 1.5/0.75 rather than 2/1
* keeps HOLD_QB light and gives back read energy, for a Q edge about 10 ps slower at tt.
XPDRV Q HOLD_QB VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XNDRV Q HOLD_QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
.ends
