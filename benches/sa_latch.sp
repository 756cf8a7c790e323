sa_latch: static offset of the four sense amplifiers of col_slice4 by bisection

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

* PRECHARGE CONTROL
* The operating point is already the precharged state, so PRE_B rises 0.1 ns in.
* other 12 columns: 36 pfet gates 1/0.15 at about 1.5 fF = 54 fF, plus 12 x 4.06 um (a quarter of the
* drawn slice) x 0.2 fF/um = 9.75 fF
VPRE PRE_SOURCE VSS PULSE(0 {vdd} 0.1n 100p 100p 20n 40n)
XPREBUF PRE_SOURCE VSS VSS VDD VDD PRE_B sky130_fd_sc_hd__buf_4
CPREREST PRE_B VSS 64f

* SENSE ENABLE
* the macro's SAE net is about 100 fF for 16 columns, so the other 12 add 100 x 12/16 = 75 fF
VSAE SAE_SOURCE VSS PULSE(0 {vdd} 1.4n 100p 100p 20n 40n)
XSAEBUF SAE_SOURCE VSS VSS VDD VDD SAE sky130_fd_sc_hd__buf_4
CSAEREST SAE VSS 75f

* SPLIT SOURCES
* One bitline of each pair is stepped down through 5 kohm after precharge ends. 5 kohm x 20 fF
* is 0.1 ns, so the split has settled long before SAE.
VSPLITBL0 SPLIT_BL0 VSS PULSE({vdd} {vdd} 0.4n 100p 100p 20n 40n)
VSPLITBLB0 SPLIT_BLB0 VSS PULSE({vdd} {vdd} 0.4n 100p 100p 20n 40n)
VSPLITBL1 SPLIT_BL1 VSS PULSE({vdd} {vdd} 0.4n 100p 100p 20n 40n)
VSPLITBLB1 SPLIT_BLB1 VSS PULSE({vdd} {vdd} 0.4n 100p 100p 20n 40n)
VSPLITBL2 SPLIT_BL2 VSS PULSE({vdd} {vdd} 0.4n 100p 100p 20n 40n)
VSPLITBLB2 SPLIT_BLB2 VSS PULSE({vdd} {vdd} 0.4n 100p 100p 20n 40n)
VSPLITBL3 SPLIT_BL3 VSS PULSE({vdd} {vdd} 0.4n 100p 100p 20n 40n)
VSPLITBLB3 SPLIT_BLB3 VSS PULSE({vdd} {vdd} 0.4n 100p 100p 20n 40n)
RSPLITBL0 SPLIT_BL0 BL0 5k
RSPLITBLB0 SPLIT_BLB0 BLB0 5k
RSPLITBL1 SPLIT_BL1 BL1 5k
RSPLITBLB1 SPLIT_BLB1 BLB1 5k
RSPLITBL2 SPLIT_BL2 BL2 5k
RSPLITBLB2 SPLIT_BLB2 BLB2 5k
RSPLITBL3 SPLIT_BL3 BL3 5k
RSPLITBLB3 SPLIT_BLB3 BLB3 5k

* OUTPUT LOADS
* flop clocks are tied low, only the D pin loads Q
XFF0 VSS Q0 VSS VSS VDD VDD FF_Q0 sky130_fd_sc_hd__dfxtp_1
XFF1 VSS Q1 VSS VSS VDD VDD FF_Q1 sky130_fd_sc_hd__dfxtp_1
XFF2 VSS Q2 VSS VSS VDD VDD FF_Q2 sky130_fd_sc_hd__dfxtp_1
XFF3 VSS Q3 VSS VSS VDD VDD FF_Q3 sky130_fd_sc_hd__dfxtp_1
CQ0 Q0 VSS 10f
CQ1 Q1 VSS 10f
CQ2 Q2 VSS 10f
CQ3 Q3 VSS 10f

.save v(VDD) v(Q0) v(Q1) v(Q2) v(Q3)

.control
set num_threads=1
op
let supply = v(vdd)

* SEARCH TABLE
* steps 0 and 1 check both ends of the range, steps 2 to 9 bisect each slice to 0.5 mV, and
* steps 10 and 11 read every slice once at +10 mV and once at -10 mV, about 1.5 sigma
setplot new
set searchplot = $curplot
let supply = op1.supply
let steps = 12
let phase = vector(steps)
let split0 = vector(steps)
let split1 = vector(steps)
let split2 = vector(steps)
let split3 = vector(steps)
let read0 = vector(steps)
let read1 = vector(steps)
let read2 = vector(steps)
let read3 = vector(steps)
let low = vector(4) * 0 - 64
let high = vector(4) * 0 + 64
let split = vector(4) * 0

let step = 0
while step < steps
  if step = 0
    let split = vector(4) * 0 - 64
    let phase[step] = 0
  end
  if step = 1
    let split = vector(4) * 0 + 64
    let phase[step] = 0
  end
  if step > 1
    let split = (low + high) / 2
    let phase[step] = 1
  end
  if step = 10
    let split = vector(4) * 0 + 10
    let phase[step] = 2
  end
  if step = 11
    let split = vector(4) * 0 - 10
    let phase[step] = 2
  end

* Splits change by alter on the sources and never by alterparam and reset, because a reset
* re-reads the netlist and can draw the mismatch again. A positive split pulls BLB down.
  let slice = 0
  while slice < 4
    let drop = abs(split[slice]) / 1000
    let level_bl = supply
    let level_blb = supply
    if split[slice] < 0
      let level_bl = supply - drop
    else
      let level_blb = supply - drop
    end
    set source_bl = vsplitbl{$&slice}
    set source_blb = vsplitblb{$&slice}
    alter @{$source_bl}[pulse] = [ $&supply $&level_bl 0.4n 100p 100p 20n 40n ]
    alter @{$source_blb}[pulse] = [ $&supply $&level_blb 0.4n 100p 100p 20n 40n ]
    let slice = slice + 1
  end

* At ss, Q is still moving at the end of the window for a split within 0.25 mV of the offset,
* so the window keeps its 1.9 ns after SAE. A 20 ps step moved one offset in six by a bisection
* step, so the step is held to 15 ps.
  tran 15p 3.3n
  set tranplot = $curplot
  setplot $searchplot
  let last = length({$tranplot}.time) - 1
  let decision = vector(4)
  let decision[0] = {$tranplot}.v(q0)[last] gt supply / 2
  let decision[1] = {$tranplot}.v(q1)[last] gt supply / 2
  let decision[2] = {$tranplot}.v(q2)[last] gt supply / 2
  let decision[3] = {$tranplot}.v(q3)[last] gt supply / 2
  destroy $tranplot

  let split0[step] = split[0]
  let split1[step] = split[1]
  let split2[step] = split[2]
  let split3[step] = split[3]
  let read0[step] = decision[0]
  let read1[step] = decision[1]
  let read2[step] = decision[2]
  let read3[step] = decision[3]

* a read of 1 means the split was above the offset
  if step > 1
    if step < 10
      let slice = 0
      while slice < 4
        if decision[slice] > 0.5
          let high[slice] = split[slice]
        else
          let low[slice] = split[slice]
        end
        let slice = slice + 1
      end
    end
  end
  let step = step + 1
end

print phase split0 read0 split1 read1
write sa_offset.raw phase split0 split1 split2 split3 read0 read1 read2 read3
.endc

.end
