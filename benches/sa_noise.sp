sa_noise: input-referred noise of the col_slice4 sense amplifier from two noise analyses

* SUPPLY
VDD VDD 0 {vdd}
VSS VSS 0 0

* SLICE UNDER TEST
* WEN and DW are tied low, so the write drivers stay off and load the bitlines as in a read
XDUT BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 PRE_B VSS VSS VSS VSS VSS SAE Q0 Q1 Q2 Q3 VDD VSS col_slice4

* BITLINE LOADS
CBL0 BL0 VSS 20f
CBL1 BL1 VSS 20f
CBL2 BL2 VSS 20f
CBL3 BL3 VSS 20f
CBLB0 BLB0 VSS 20f
CBLB1 BLB1 VSS 20f
CBLB2 BLB2 VSS 20f
CBLB3 BLB3 VSS 20f

* BITLINE SOURCES
* Each bitline is held at VDD through 5 kohm, as the static latch bench holds it with no split.
* VSPLITBL0 is the input of both analyses, so a split of 1 V on BL0 is the unit of gain.
VSPLITBL0 SPLIT_BL0 VSS DC {vdd} AC 1
VSPLITBLB0 SPLIT_BLB0 VSS DC {vdd}
RSPLITBL0 SPLIT_BL0 BL0 5k
RSPLITBLB0 SPLIT_BLB0 BLB0 5k
RSPLITBL1 VDD BL1 5k
RSPLITBLB1 VDD BLB1 5k
RSPLITBL2 VDD BL2 5k
RSPLITBLB2 VDD BLB2 5k
RSPLITBL3 VDD BL3 5k
RSPLITBLB3 VDD BLB3 5k

* CONTROL
* precharge off; SAE starts low and is raised between the two analyses
VPRE PRE_SOURCE VSS DC {vdd}
XPREBUF PRE_SOURCE VSS VSS VDD VDD PRE_B sky130_fd_sc_hd__buf_4
CPREREST PRE_B VSS 64f
VSAE SAE_SOURCE VSS DC 0
XSAEBUF SAE_SOURCE VSS VSS VDD VDD SAE sky130_fd_sc_hd__buf_4
CSAEREST SAE VSS 75f

* OUTPUT LOADS
XFF0 VSS Q0 VSS VSS VDD VDD FF_Q0 sky130_fd_sc_hd__dfxtp_1
XFF1 VSS Q1 VSS VSS VDD VDD FF_Q1 sky130_fd_sc_hd__dfxtp_1
XFF2 VSS Q2 VSS VSS VDD VDD FF_Q2 sky130_fd_sc_hd__dfxtp_1
XFF3 VSS Q3 VSS VSS VDD VDD FF_Q3 sky130_fd_sc_hd__dfxtp_1
CQ0 Q0 VSS 10f
CQ1 Q1 VSS 10f
CQ2 Q2 VSS 10f
CQ3 Q3 VSS 10f

* Start the operating points near the latch's metastable level. On the extracted slice, whose
* two halves differ slightly, the solver otherwise settles in a stable state.
.nodeset v(xdut.xs0.xsa.out)={0.41*vdd} v(xdut.xs0.xsa.outb)={0.41*vdd}

.control
set num_threads=1

* METHOD
* ngspice devices are silent in transient and it has no periodic noise analysis, so the noise
* of one read is estimated from two small-signal noise analyses of slice 0, both taken on the
* differential OUT - OUTB and integrated from 1 MHz to 1 THz.
* 1. Sampling: with SAE low the access devices join OUT and OUTB to the bitlines. The variance
*    held on OUT - OUTB when they turn off is the variance of that state (kT/C of the latch
*    nodes, about 2kT/C differential).
* 2. Regeneration: with SAE high and the latch at its metastable point (OUT = OUTB), the
*    differential mode has one right-half-plane pole, gm_eff / 2 pi C. A noise current arriving
*    t after SAE is amplified by exp(-t / tau) less than the initial split, so the split that is
*    equivalent to it has the variance S_i tau / 4 C^2 = S_i / (4 gm_eff C). That equals the
*    output noise integrated over the same pole placed in the left half plane, which is what
*    the noise analysis integrates, because the magnitude of a pole's response ignores its side.
* The two are independent and add as variances. Both are referred to the bitline split by the
* gain from a split on BL0 to OUT - OUTB with SAE low (1 at DC, since the access devices settle).
* Above about 30 GHz, past every pole of the latch, the spectra keep a flat tail that holds an
* eighth to a fifth of the power at tt. It is kept, so the figure errs high.
op
let supply = v(vdd)
set supply_level = $&supply

* SAMPLING, SAE LOW
noise v(xdut.xs0.xsa.out, xdut.xs0.xsa.outb) vsplitbl0 dec 20 1e6 1e12
alter vsae dc = $supply_level

* REGENERATION, SAE HIGH
op
noise v(xdut.xs0.xsa.out, xdut.xs0.xsa.outb) vsplitbl0 dec 20 1e6 1e12

* FIGURES
* The operating point must be the metastable one, because a latch that has already resolved
* sits in a stable state with almost no differential gain, and its noise would read low. If it
* is not, no noise figure is printed and the row fails.
setplot new
let gain = noise1.onoise_spectrum[0] / noise1.inoise_spectrum[0]
let sampled = noise2.onoise_total
let regenerated = noise4.onoise_total
let out_level = op2.v(xdut.xs0.xsa.out)
let imbalance = abs(op2.v(xdut.xs0.xsa.out) - op2.v(xdut.xs0.xsa.outb))
let sampled_mv = 1000 * sampled / gain
let regenerated_mv = 1000 * regenerated / gain
let noise_mv = 1000 * sqrt(sampled^2 + regenerated^2) / gain
let metastable_mv = 1000 * imbalance
echo "split_gain = $&gain"
echo "latch_level_v = $&out_level"
echo "metastable_mv = $&metastable_mv"
echo "sampled_noise_mv = $&sampled_mv"
echo "regeneration_noise_mv = $&regenerated_mv"
if imbalance < 1e-3
  echo "noise_mv = $&noise_mv"
end
.endc

.end
