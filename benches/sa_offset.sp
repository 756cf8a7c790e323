sa_offset: offset of the four sense amplifiers of col_slice4, read as the macro reads them

* SUPPLIES
VDD VDD 0 {vdd}
VSS VSS 0 0

* CLOCK AND READ ENABLE
* One read from the precharged state, the clock rising at 0.1 ns through a buffer
VCLK CLK_S 0 PWL(0 0 0.1n 0 0.2n {vdd})
VEN EN_S 0 {vdd}
XDRIVE_CLK CLK_S VSS VSS VDD VDD CLK sky130_fd_sc_hd__buf_2
XDRIVE_EN EN_S VSS VSS VDD VDD ENABLE sky130_fd_sc_hd__buf_2
XDRIVE_READ EN_S VSS VSS VDD VDD READ_ENABLE sky130_fd_sc_hd__buf_2

* SEQUENCER GATES
* The sequencer's own cells for the clock, DONE, precharge, RWL and the selected wordline
XCLOCK CLK VSS VSS VDD VDD CLOCK sky130_fd_sc_hd__clkbuf_8
XDONE_INV DONE VSS VSS VDD VDD DONE_N sky130_fd_sc_hd__inv_6
XWL READ_ENABLE DONE_N CLOCK VSS VSS VDD VDD WL sky130_fd_sc_hd__and3_4
XRWL READ_ENABLE DONE_N CLOCK VSS VSS VDD VDD RWL sky130_fd_sc_hd__and3_4
XPRE CLK CLOCK ENABLE VSS VSS VDD VDD PRECHARGE_N sky130_fd_sc_hd__o21ai_4
XPRE_DRIVER PRECHARGE_N VSS VSS VDD VDD PRE_B sky130_fd_sc_hd__inv_16
XRPRE READ_ENABLE CLOCK VSS VSS VDD VDD RPRE_B sky130_fd_sc_hd__and2_2
* the rest of the clock fan-out (15 wordline gates, the write gate and six input latches), the
* data gate on CLK, and 15 more wordline gates on DONE_N
CCLOCK CLOCK VSS 49.4f
CCLK CLK VSS 4.4f
CDONE_N DONE_N VSS 36.4f

* WIRES
* the macro's lines between blocks, and the drawn array's row line (Magic, capacitance only)
CWL WL VSS 27.7f
CRWL RWL VSS 15.12f
CRPRE_B RPRE_B VSS 15.12f
CDONE DONE VSS 15.12f
CPRE_B PRE_B VSS 15.12f
CSAE SAE VSS 15.12f

* REPLICA
XREPLICA RWL RPRE_B SAE DONE VDD VSS replica_sae

* SLICE UNDER TEST
* Reads only, so WEN and the write data stay low.
XDUT BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 PRE_B VSS VSS VSS VSS VSS SAE Q0 Q1 Q2 Q3 VDD VSS col_slice4

* OTHER SLICES
* The other three col_slice4 as capacitance on SAE and PRE_B, and the other 12 columns' access
* gates on the wordline. At ss the values put the 10, 50 and 90 % points of SAE and PRE_B
* within 20 ps of a run with all four slices drawn, whose netlist takes ten times as long to
* expand.
CSAEREST SAE VSS 165f
CPREREST PRE_B VSS 75f
CWLREST WL VSS 10f

* BITLINES
* The drawn array's wire, 9.2 fF (Magic, capacitance only), and the drains and overlaps of the
* 16 access devices, 3.4 fF at ss and -40 C
CBL0 BL0 VSS 12.6f
CBL1 BL1 VSS 12.6f
CBL2 BL2 VSS 12.6f
CBL3 BL3 VSS 12.6f
CBLB0 BLB0 VSS 12.6f
CBLB1 BLB1 VSS 12.6f
CBLB2 BLB2 VSS 12.6f
CBLB3 BLB3 VSS 12.6f

* CELL CURRENT
* An access device on the selected wordline in series with a resistor that sets the current,
* one on each bitline. The search alters the resistors: the one on the bitline to pull down
* sets the split, the other stays open. The resistor sits on the bitline side, so the access
* device's own node never shares charge with an idle bitline.
RCELLBL0 BL0 CELLBL0 1T
RCELLBL1 BL1 CELLBL1 1T
RCELLBL2 BL2 CELLBL2 1T
RCELLBL3 BL3 CELLBL3 1T
RCELLBLB0 BLB0 CELLBLB0 1T
RCELLBLB1 BLB1 CELLBLB1 1T
RCELLBLB2 BLB2 CELLBLB2 1T
RCELLBLB3 BLB3 CELLBLB3 1T
XCELLBL0 CELLBL0 WL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1953 as=0.0588 pd=1.35 ps=0.7
XCELLBL1 CELLBL1 WL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1953 as=0.0588 pd=1.35 ps=0.7
XCELLBL2 CELLBL2 WL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1953 as=0.0588 pd=1.35 ps=0.7
XCELLBL3 CELLBL3 WL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1953 as=0.0588 pd=1.35 ps=0.7
XCELLBLB0 CELLBLB0 WL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1953 as=0.0588 pd=1.35 ps=0.7
XCELLBLB1 CELLBLB1 WL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1953 as=0.0588 pd=1.35 ps=0.7
XCELLBLB2 CELLBLB2 WL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1953 as=0.0588 pd=1.35 ps=0.7
XCELLBLB3 CELLBLB3 WL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1953 as=0.0588 pd=1.35 ps=0.7

* OUTPUT LOADS
* slice output to its pin, a flop's D pin and 10 fF
CQ0 Q0 VSS 13.7f
CQ1 Q1 VSS 13.7f
CQ2 Q2 VSS 13.7f
CQ3 Q3 VSS 13.7f

.save v(vdd) v(sae) v(wl) v(q0) v(q1) v(q2) v(q3)
.save v(bl0) v(blb0) v(bl1) v(blb1) v(bl2) v(blb2) v(bl3) v(blb3)

.options klu

.control
set num_threads=1
op
let supply = v(vdd)

* SEARCH TABLE
* Steps 0 and 1 read every amplifier at both ends of the range, steps 2 to 9 bisect each
* amplifier's cell conductance, and steps 10 and 11 read every amplifier once near +10 mV and
* once near -10 mV, about 1.5 sigma. The split is taken at SAE's 50 % rise in every step.
setplot new
set searchplot = $curplot
let supply = op1.supply
let amplifiers = 4
let steps = 12
let range = 3e-6
let check_mv = 10
let level = supply / 2
set half = "$&level"
let level = supply / 10
set tenth = "$&level"
let phase = vector(steps)
let sae_ns = vector(steps)
let sae_start_ns = vector(steps)
let wl_off_ns = vector(steps)
let low = vector(amplifiers) * 0 - range
let high = vector(amplifiers) * 0 + range
let conductance = vector(amplifiers) * 0
let ends = vector(2)
let split0 = vector(steps)
let split1 = vector(steps)
let split2 = vector(steps)
let split3 = vector(steps)
let read0 = vector(steps)
let read1 = vector(steps)
let read2 = vector(steps)
let read3 = vector(steps)

let step = 0
while step < steps
  if step = 0
    let conductance = vector(amplifiers) * 0 - range
    let phase[step] = 0
  end
  if step = 1
    let conductance = vector(amplifiers) * 0 + range
    let phase[step] = 0
  end
  if step > 1
    let conductance = (low + high) / 2
    let phase[step] = 1
  end

* The check reads take each amplifier's conductance from a line through its two end reads,
* because the split at SAE is not zero at zero conductance.
  if step > 9
    let phase[step] = 2
    let amp = 0
    while amp < amplifiers
      set name = split{$&amp}
      let ends[0] = {$name}[0]
      let ends[1] = {$name}[1]
      let per_mv = 2 * range / (ends[1] - ends[0])
      let centre_mv = (ends[0] + ends[1]) / 2
      let conductance[amp] = (check_mv - centre_mv) * per_mv
      if step = 11
        let conductance[amp] = (0 - check_mv - centre_mv) * per_mv
      end
      let amp = amp + 1
    end
  end

* A positive conductance pulls BLB down, for a positive split BL - BLB. Resistors change by
* alter and never by alterparam and reset, because a reset re-reads the netlist and can draw
* the mismatch again.
  let amp = 0
  while amp < amplifiers
    let resistance = 1e12
    if abs(conductance[amp]) > 1e-12
      let resistance = 1 / abs(conductance[amp])
    end
    set cell_bl = rcellbl{$&amp}
    set cell_blb = rcellblb{$&amp}
    if conductance[amp] < 0
      alter $cell_bl = $&resistance
      alter $cell_blb = 1e12
    else
      alter $cell_bl = 1e12
      alter $cell_blb = $&resistance
    end
    let amp = amp + 1
  end

* one read, about 2.2 ns past SAE at ss
  tran 15p 3.8n
  set tranplot = $curplot
  meas tran sae_time when v(sae)=$half rise=1
  meas tran sae_start when v(sae)=$tenth rise=1
  meas tran wl_off when v(wl)=$tenth fall=1
  let split_wave = v(bl0) - v(blb0)
  meas tran split_at0 find split_wave when v(sae)=$half rise=1
  let split_wave = v(bl1) - v(blb1)
  meas tran split_at1 find split_wave when v(sae)=$half rise=1
  let split_wave = v(bl2) - v(blb2)
  meas tran split_at2 find split_wave when v(sae)=$half rise=1
  let split_wave = v(bl3) - v(blb3)
  meas tran split_at3 find split_wave when v(sae)=$half rise=1
  let last = length(time) - 1
  let decision = vector(4)
  let decision[0] = v(q0)[last] gt $half
  let decision[1] = v(q1)[last] gt $half
  let decision[2] = v(q2)[last] gt $half
  let decision[3] = v(q3)[last] gt $half

  setplot $searchplot
  let sae_ns[step] = {$tranplot}.sae_time * 1e9
  let sae_start_ns[step] = {$tranplot}.sae_start * 1e9
  let wl_off_ns[step] = {$tranplot}.wl_off * 1e9
  let split0[step] = {$tranplot}.split_at0 * 1000
  let split1[step] = {$tranplot}.split_at1 * 1000
  let split2[step] = {$tranplot}.split_at2 * 1000
  let split3[step] = {$tranplot}.split_at3 * 1000
  let read0[step] = {$tranplot}.decision[0]
  let read1[step] = {$tranplot}.decision[1]
  let read2[step] = {$tranplot}.decision[2]
  let read3[step] = {$tranplot}.decision[3]
  let decided = {$tranplot}.decision
  destroy $tranplot

* a read of 1 means the split was above the offset
  if step > 1
    if step < 10
      let amp = 0
      while amp < amplifiers
        if decided[amp] > 0.5
          let high[amp] = conductance[amp]
        else
          let low[amp] = conductance[amp]
        end
        let amp = amp + 1
      end
    end
  end
  let step = step + 1
end

print phase sae_start_ns sae_ns wl_off_ns split0 read0 split1 read1
write sa_offset.raw phase sae_ns sae_start_ns wl_off_ns split0 split1 split2 split3 read0 read1 read2 read3
.endc

.end
