* Precharge and equaliser for one bitline pair

.subckt precharge BL BLB PRE_B VDD
* 1 um pull-ups restore 20 fF from 0 V in about 0.3 ns at ss
XPBL BL PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPBLB BLB PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* equaliser as wide as a pull-up, the pair meets within 10 mV in about 1 ns at ss
XPEQ BL PRE_B BLB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
