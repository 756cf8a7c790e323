# sram16x16

sram16x16 is a 16-word by 16-bit synchronous single-port SRAM macro on SKY130 for the L0
scratchpad of a small processor core. It runs from one supply of 1.62 to 1.98 V between -40 and
85 C and uses the 1.8 V devices only. The bitcell is a 6T cell under logic rules. Each column is
read by a footswitched, PMOS-accessed voltage-latched sense amplifier (FSPA-VLSA): its PMOS access
devices pass the precharged bitlines onto the latch and isolate it when the footswitch fires, so
the latch never loads the bitlines. A replica column fires the sense amplifiers and ends the
wordline pulse. A small SystemVerilog sequencer, synthesised to sky130_fd_sc_hd, latches the
inputs, predecodes the row and times precharge, wordline and write.

```
 CLK RST_N EN WE A[3:0] D[15:0]                                    Q[15:0]
   |                                                                  ^
 +-v--------------------------+  WL[15:0]  +--------------------+     |
 | sram_ctrl (synthesised):   |----------->| array16x16          |     |
 | input latches, predecode,  |  RWL       | 16 x 16 bitcell     |     |
 | WL/RWL gates, PRE_B,       |------+     +---------+----------+     |
 | RPRE_B, WEN, DW[15:0]      |      |        BL/BLB |x16             |
 +--^----------+--------------+      |     +---------v----------------+---+
    | DONE     | PRE_B WEN DW        |     | col_slice4 x4:                 |
    |          +---------------------+---->| precharge (3 PMOS), write      |
    |     +-----------------------+  |     | driver, FSPA-VLSA, SAE-gated   |
    +-----| replica_sae: replica  |<-+     | SR latch and Q driver          |
          | column, RBL detector, |        +---------------^----------------+
          | SAE and DONE drivers  |------------ SAE -------+
          +-----------------------+   (RPRE_B: replica precharge)
```

## Results

The figures below are of commit 721de19, whose circuits are those of this revision. Every row
except the macro bench's comes from its clean-clone `.ci/run` (`signoff run` on each
configuration). In that run ngspice lost the five macro bench runs to an out-of-memory kill
caused by other simulations on the machine, so the macro bench's figures come from `signoff sim
signoff/sram16x16.toml macro --corner C` at each corner in the same clone. The clean-clone
`.ci/run` of commit f4e1429 (documents only changed) gave the same macro figures, digit for
digit, with both configurations SIGNOFF PASS in 132 CPU minutes (23 minutes on 8 cores). col_slice4 is simulated from its Magic extraction
(capacitance only), while the bitcell array, replica_sae and the synthesised sequencer are
schematics with estimated wire loads, junction areas on every device and the array's wires at
the drawn 3.5 um column pitch. The macro runs at a 5 ns cycle (2.5 ns high and low). The worst
corner is named. The [datasheet](doc/datasheet.rst) gives every row, the timing, the per-corner
figures, energy, standby current and area.

| figure | limit | result | worst corner | source |
|---|---|---|---|---|
| read access time, CLK to the last Q | 4.5 ns or less (stretch 3.0) | 1.84 ns (tt 1.14 ns) | ss | extracted slices |
| bitline split at SAE, least column | 90 mV or more | 746 mV | fs | extracted slices |
| sense-amplifier offset sigma, 40 samples, no trim | 12 mV or less (stretch 8) | 6.79 mV | ss | extracted slices |
| bitcell read SNM, no mismatch, -40 and 85 C | 120 mV or more | 311 mV | sf, 85 C | schematic |
| checkerboard and inverse, words right with Q held | 32 of 32 | 32 at every corner | all | extracted slices |
| read energy per word | 8 pJ or less at tt | 6.88 pJ | tt | extracted slices |
| model access time against transistors | 15 % or less | 3.73 % | fs | model against extracted slices |
| sequencer bench failures, reset test | 0 | 0 of 12,000 accesses | | Icarus |
| sequencer setup and hold slack at a 5 ns period, 5 % derate | 0 ns or more | 0.041 ns, 0.124 ns | fast, fast | OpenROAD flow |
| sequencer routing violations | 0 | 0 | | OpenROAD flow |

Every own row of `signoff/sram16x16.toml` is met as well, the stretch rows included. Among them,
precharge_lead holds PRE_B above VDD - 0.45 V, where the precharge and equaliser PMOS are off,
before any wordline, RWL or WEN reaches 20 % of VDD, at every corner (least 52 ps, at ff).

### Read path

The read path was mended before the array, the replica and the sequencer are drawn. PRE_B now
comes from an o21ai_4 into an inv_16, and the wordline and RWL gates take the clock on the bottom
of their NMOS stack. DONE comes from its own detector on the replica bitline with eight active
replica cells, so the wordline closes at about 1.2 V of bitline swing instead of the whole
supply. The SR latch's set devices are wider and the Q driver lighter, and the predecode is two
levels of kept kit cells, which fits a 5 ns cycle at ss. The design notes give each step with its
cause. Macro bench on the extracted slices, worst access, before (the design of commit 41809a5 at its
10 ns cycle, `signoff sim` at each corner with the bench post of commit 2d0f819) and after
(commit 721de19 at 5 ns, the runs named above):

| figure | | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| precharge lead (ps) | before | -156.9 | -235.8 | -189.9 | -344.9 | -69.8 |
| | after | 85.5 | 148.0 | 52.4 | 95.9 | 130.8 |
| CLK to WL (ns) | before | 0.365 | 0.573 | 0.287 | 0.486 | 0.467 |
| | after | 0.377 | 0.603 | 0.295 | 0.504 | 0.485 |
| WL to SAE (ns) | before | 0.377 | 0.561 | 0.304 | 0.488 | 0.446 |
| | after | 0.331 | 0.489 | 0.273 | 0.446 | 0.378 |
| SAE to Q (ns) | before | 0.507 | 0.892 | 0.336 | 0.818 | 0.621 |
| | after | 0.433 | 0.745 | 0.297 | 0.643 | 0.557 |
| access time (ns) | before | 1.249 | 2.025 | 0.928 | 1.792 | 1.534 |
| | after | 1.141 | 1.837 | 0.864 | 1.593 | 1.420 |
| least split at SAE (mV) | before | 1592 | 1508 | 1685 | 1636 | 1106 |
| | after | 1090 | 1150 | 1100 | 1438 | 746 |
| read energy, worst read (pJ) | before | 7.22 | 5.66 | 9.28 | 5.52 | 5.97 |
| | after | 6.88 | 5.42 | 8.81 | 5.49 | 5.59 |

The three terms are those of the slowest read. The tt read energy by block (`make
energy-split`, extracted slices, worst read, before at 10 ns and after at 5 ns) moves from 1.78
to 1.32 pJ in the precharge and bitlines, 1.98 to 2.10 pJ in the sequencer, 1.85 to 1.81 pJ in
the sense amplifiers, 1.13 to 1.18 pJ in the replica and 0.42 to 0.41 pJ in the Q drivers. The
aim of 6.0 pJ at tt was not reached: the worst read also carries 0.72 pJ of the next write's
data lines, which flip in its low phase, and the design notes ("Bitlines swung the whole
supply") give three attempts and why they stopped.

Before the cycle time changed, the flow, the setup bench and the macro bench ran at 5 ns on the
sequencer work alone, outside CI, and passed at every corner (design notes, "Predecode too slow
for a 5 ns cycle"). CI now runs all three at 5 ns.

Extracted against schematic, each at every corner. The extracted figures are from the runs above.
The schematic ones are from `signoff sim signoff/sram16x16.toml macro column --schematic` at
each corner on commit 721de19. Offset figures are of slice 0 over the 40-sample set; the
schematic set was run at sf only (6.18 mV, commit 34235ea, same sense amplifier).

| figure | source | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| access time (ns) | schematic | 0.966 | 1.525 | 0.736 | 1.327 | 1.219 |
| access time (ns) | extracted | 1.141 | 1.837 | 0.864 | 1.593 | 1.420 |
| precharge lead (ps) | schematic | 105.8 | 184.2 | 70.2 | 132.8 | 146.7 |
| precharge lead (ps) | extracted | 85.5 | 148.0 | 52.4 | 95.9 | 130.8 |
| least split at SAE, macro (mV) | schematic | 1231 | 1237 | 1281 | 1527 | 877 |
| least split at SAE, macro (mV) | extracted | 1090 | 1150 | 1100 | 1438 | 746 |
| least split at SAE, column (mV) | schematic | 1115 | 1066 | 1145 | 1274 | 777 |
| least split at SAE, column (mV) | extracted | 971 | 950 | 969 | 1139 | 668 |
| offset sigma (mV) | extracted | 6.33 | 6.79 | 6.19 | 6.78 | 6.35 |
| offset mean (mV) | extracted | 0.74 | 0.91 | 0.76 | 0.60 | 0.66 |
| read energy (pJ) | schematic | 6.02 | 4.73 | 7.71 | 4.75 | 4.91 |
| read energy (pJ) | extracted | 6.88 | 5.42 | 8.81 | 5.49 | 5.59 |

The extraction slows the read by 16 to 20 %: SAE fires later because of the SAE strap, and SAE to
the last Q grows because the latch, the SR stage and the Q driver carry their wiring. The 40-sample
sigma of the extracted slice moves by up to 11 % whenever the slice is redrawn, because Magic
numbers the devices anew and each device then takes another draw (design notes, "Offset after a
redraw").

The offset mean over all 160 amplifiers of each corner's set is 1.10 to 1.29 mV, with sigma 7.27
to 7.87 mV (`make yield-check` at commit 721de19, record in `doc/yield_check.txt`, extracted
slices). At the least split of 668 mV (column bench at fs) a bit lies over 80 sigma from failing,
and at the specification's 90 mV over 11 sigma. At a reduced split of 10 mV each corner's set
counted 32 to 34 wrong reads of 320 against 28 to 34 predicted, inside the binomial bounds. The
model's million-word record (`make yield-record` at commit 721de19, `doc/yield_record.txt`) saw
no wrong read at the measured split, and at three sigma its wrong bits and words lie inside their
binomial bounds at every corner. The earlier miss at sf came from data words drawn from the same
`$random` stream as the offsets (design notes, "Yield record at sf").

The latch's input-referred noise is an estimate from two `.noise` analyses of one sense
amplifier (`sa_noise` bench): the kT/C noise held on OUT and OUTB when the access devices turn
off, plus the noise that arrives during regeneration from the metastable point. It is 0.80 to
1.14 mV on the extracted slice (worst ff). ngspice has no periodic noise analysis and its
devices are silent in transient, so this is an estimate, and no noise is in the other figures.

The macro bench writes a checkerboard to all 16 words, reads the even words then the odd ones,
writing each word's inverse straight after its read, then reads all words back in order. A word
counts only if it reads right and Q holds through the write that follows. Inputs come through
sky130_fd_sc_hd__buf_2 drivers with 100 ps edges and change 1.5 ns after each rising edge, and
each Q drives a sky130_fd_sc_hd__dfxtp_1 D pin and 10 fF.

![One read at ss](doc/img/read_ss.png)

One read at ss (cycle 50 of the macro bench, word 1, from the macro run of commit 721de19 named
above). PRE_B rises 0.33 ns after the CLK pin, RWL at 0.59 ns and the wordline at 0.60 ns. DONE
(0.73 ns) ends the wordline at 1.03 ns, SAE rises at 1.09 ns with a least split of 1.15 V, and the
last Q settles at 1.83 ns. `python3 -m gulf_sense.macro events FOLDER --cycle N` prints these
times for any access of a run.

## Real-number model

`model/sram16x16_rn.sv` runs the RTL sequencer on the kit's functional cell models around
equations for the array, the replica column and the sense amplifiers. Its access time is
t_clk_rwl + C_RBL (VDD - V_trip) / (k I_cell) + t_driver + tau ln(dV_out / |dV - V_os|) + t_q, with
the split dV = I_cell t / C_BL and a Gaussian offset for each amplifier from a fixed seed. The
`model` bench measures every parameter on its own block at the corner and compares the model with
a transistor run of the whole macro that writes two words and reads them back.

| corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| model access time (ns) | 1.105 | 1.799 | 0.838 | 1.563 | 1.367 |
| transistor access time (ns) | 1.141 | 1.820 | 0.862 | 1.587 | 1.420 |
| difference | 3.12 % | 1.15 % | 2.73 % | 1.52 % | 3.73 % |

The figures are from the clean-clone run of commit 721de19. The model bench's transistor run
keeps its own 10 ns clock.

## Layout

![col_slice4 as drawn](doc/img/col_slice4.png)

The four column slices of col_slice4 are drawn by `layout/col_slice4.py` (gdstk) at a 3.5 um
column pitch, 16.25 by 41.665 um with the supply and SAE straps. Each strip holds, from the
bitline end down, the precharge, the access devices, the latch and the footswitch, the sensing
and SR-latch stages, and the write driver. The latch quad is two rows with TAIL in the middle of
each (OUT A TAIL B OUTB above OUTB B TAIL A OUT), OUT and OUTB are routed as mirror images, and a
VSS shield runs along every strip edge. The latch pull-ups take one more row of each strip,
above its n-tap. `signoff run signoff/col_slice4.toml` passes DRC
(KLayout and Magic), LVS (188 devices, 21 ports) and extraction (144.0 fF of wiring, capacitance
only), and signoff gives an area of 677.1 um2 (clean-clone run of commit 721de19). Without
mismatch, the largest offset of the four extracted slices is 1.25 mV at ss and 0.75 mV at best
(row offset_systematic, at most 3 mV). The macro configuration simulates this extraction in
every bench that holds col_slice4. The picture is made by `$PYTHON_EXE layout/plot.py`.

## Ports

| port | direction | function |
|---|---|---|
| CLK | in | a rising edge starts an access; 200 MHz, 50 % duty in the benches |
| RST_N | in | low: every sequencer output idle (WL, RWL, WEN low, DW 0, precharge on) |
| EN | in | access in this cycle; otherwise the macro idles and Q holds |
| WE | in | 1 write, 0 read |
| A[3:0] | in | word address |
| D[15:0] | in | write data |
| Q[15:0] | out | read data; changes only in a read, holds across writes and idle cycles, unknown until the first read |
| VDD, VSS | supply | n-wells on VDD, substrate on VSS |

A, WE, EN and D pass through latches that are transparent while CLK is low. They must be set up
2.5 ns before the rising edge of CLK and held 1.0 ns after it (see the datasheet).

## Building and testing

The project needs ngspice, Yosys (with its built-in `read_slang`), Icarus Verilog, OpenROAD and
OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, netgen, KLayout, the SKY130 PDK under
`$PDK_ROOT`, Python 3 with numpy, scipy, matplotlib, pytest and gdstk, and `signoff`, the
project's sign-off tool. `signoff` judges the benches against the specification's limits. Only a
run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed
is listed in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | builds from source (sequencer synthesis, its CDL from OpenROAD's `write_cdl` turned into SPICE, typed-out netlists, the col_slice4 GDS) and runs the macro bench at tt, printing its figures |
| `make test` | what CI runs: the build, pytest, `signoff run` on every configuration in `signoff/`, then `signoff/pending` |
| `signoff run signoff/col_slice4.toml` | DRC, LVS and extraction of the drawn slices, their systematic offset, and the layout fault |
| `make energy-split` | the macro bench at tt in a scratch copy with one supply a block, printing the read energy of each block |
| `make tables` | rebuilds the gm/ID, delay and threshold-mismatch tables in `gulf_sense/tables/` |
| `make yield-check` | the 40-sample offset set on the extracted slices at every corner, with the reduced-split read count against the yield prediction; writes `doc/yield_check.txt` |
| `make yield-record` | the model bench at every corner, then a million random word reads of the model at the measured split and at three offset sigmas against Phi; writes `doc/yield_record.txt` |
| `signoff sim signoff/sram16x16.toml ctrl_sim` | the sequencer's self-checking Icarus bench around the model, with the reset test |
| `signoff sim signoff/sram16x16.toml ctrl_flow` | the stock OpenROAD flow on the sequencer (`flow/run.sh`), with its slacks at the slow and fast libraries |

`.ci/run` installs from Debian the tools that are missing and Debian serves (make, ngspice, Icarus
Verilog, Yosys, netgen, KLayout, pip), stops with a message where only the machine image
provides one (signoff, Magic, OpenROAD and its flow scripts, the SKY130 PDK, a Yosys with
read_slang), installs the Python packages (with gdstk) and calls `make test`. It prints the CPU
minutes of the whole run at its end, which must stay within 200 so that a 2-core machine ends it
inside CI's 120 minutes (132 CPU minutes for commit f4e1429).

## Layout of the repository

| folder | content |
|---|---|
| `spice/` | one block a file, hand-written SPICE; `array16x16.spice` and `sram16x16.spice` are typed out by the scripts beside them |
| `rtl/` | `sram_ctrl.sv`, the sequencer |
| `model/` | real-number SystemVerilog model of the macro, its bench and its yield loop |
| `sim/` | the sequencer's self-checking Icarus bench and its runner |
| `flow/` | OpenROAD-flow-scripts configuration, SDC, hooks and run script for the sequencer |
| `layout/` | gdstk script of col_slice4 and the script that draws its picture |
| `synth/` | Yosys script, the OpenROAD CDL script and the CDL-to-SPICE header rewrite for the sequencer |
| `benches/` | ngspice decks; `macro_io.sp` is written by `python3 -m gulf_sense.macro stimulus` |
| `gulf_sense/` | sizing tables, raw-file reader, figures of the benches, the model bench and yield record, the datasheet's plots |
| `signoff/` | sign-off configuration, the specification's locked limits, the pending list |
| `doc/` | datasheet, design review table, design notes, the yield records |
| `tests/` | pytest tests of the Python code |
