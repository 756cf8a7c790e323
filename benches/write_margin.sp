Bitcell write through an NMOS write driver, bitline loaded with 20 fF

* SUPPLY
VDD vdd 0 {vdd}
VSS vss 0 0

* STIMULUS
* Precharge off at 1 ns, then WEN and the word line input rise together at 1.5 ns.
VPRE pre_b 0 PWL(0 0 1n 0 1.1n {vdd})
VWEN wen_in 0 PWL(0 0 1.5n 0 1.6n {vdd} 4.5n {vdd} 4.6n 0)
VWL wl_in 0 PWL(0 0 1.5n 0 1.6n {vdd} 4.5n {vdd} 4.6n 0)

* PRECHARGE
XPRE_BL bl pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPRE_BLB blb pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WRITE DRIVER (DW = 0, so BL is pulled low)
XWEN_BUF wen_in vss vss vdd vdd wen sky130_fd_sc_hd__buf_2
XDRIVER bl wen vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WORD LINE
XWL_BUF wl_in vss vss vdd vdd wl sky130_fd_sc_hd__buf_4
CWL wl vss 10f

* BITLINE LOADS
CBL bl vss 20f
CBLB blb vss 20f

* CELL, STARTING AT 1
XCELL bl blb wl vdd vss bitcell
.ic v(xcell.q)={vdd} v(xcell.qb)=0

.tran 5p 6n
.save v(vdd) v(wl) v(bl) v(blb) v(xcell.q) v(xcell.qb)

.control
set num_threads=1
run
let half = v(vdd)[0] / 2
meas tran wl_half when v(wl)=$&half rise=1
meas tran crossing when v(xcell.q)=v(xcell.qb) cross=1
meas tran q_end_v find v(xcell.q) at=6n
let flip_ns = (crossing - wl_half) * 1e9
print flip_ns
.endc

.end
