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

The figures below come from the clean-clone `.ci/run` of commit 030ee61 (`signoff run` on each
configuration, 36 minutes on 8 cores, both configurations SIGNOFF PASS). col_slice4 is simulated from its Magic extraction
(capacitance only), while the bitcell array, replica_sae and the synthesised sequencer are
schematics with estimated wire loads, junction areas on every device and the array's wires at
the drawn 3.5 um column pitch. The worst corner is named. The [datasheet](doc/datasheet.rst)
gives every row, the timing, the per-corner figures, energy, standby current and area.

| figure | limit | result | worst corner | source |
|---|---|---|---|---|
| read access time, CLK to the last Q | 4.5 ns or less (stretch 3.0) | 2.03 ns (tt 1.25 ns) | ss | extracted slices |
| bitline split at SAE, least column | 90 mV or more | 1106 mV | fs | extracted slices |
| sense-amplifier offset sigma, 40 samples, no trim | 12 mV or less (stretch 8) | 6.61 mV | sf | extracted slices |
| bitcell read SNM, no mismatch, -40 and 85 C | 120 mV or more | 311 mV | sf, 85 C | schematic |
| checkerboard and inverse, words right with Q held | 32 of 32 | 32 at every corner | all | extracted slices |
| read energy per word | 8 pJ or less at tt | 7.22 pJ | tt | extracted slices |
| model access time against transistors | 15 % or less | 3.06 % | fs | model against extracted slices |
| sequencer bench failures, reset test | 0 | 0 of 12,000 accesses | | Icarus |
| sequencer setup and hold slack, 5 % derate | 0 ns or more | 0.324 ns, 0.094 ns | slow, fast | OpenROAD flow |
| sequencer routing violations | 0 | 0 | | OpenROAD flow |

Every own row of `signoff/sram16x16.toml` is met as well, the stretch rows included. The column
bench reads at a 5 ns cycle. Its read of a 1 after a 0 at sf failed on the extracted slice until
each latch output got a pull-up to VDD between reads (design notes, "Column read at sf after
the extraction").

Extracted against schematic, each at every corner. The extracted figures are from the run above.
The schematic ones are from `signoff sim signoff/sram16x16.toml macro sa_offset column
--schematic` on commit 5bdf3d2, before the data latches were changed to open only for writes
(that change moved the tt read energy from 7.10 to 6.96 pJ and the access time by 1 ps on the
extraction) and before the latch pull-ups (which added 0.26 pJ and 24 ps at tt). Offset figures
are of slice 0 over the 40-sample set.

| figure | source | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| access time (ns) | schematic | 1.052 | 1.676 | 0.788 | 1.472 | 1.304 |
| access time (ns) | extracted | 1.249 | 2.025 | 0.928 | 1.792 | 1.534 |
| least split at SAE, macro (mV) | schematic | 1447 | 1367 | 1582 | 1575 | 1027 |
| least split at SAE, macro (mV) | extracted | 1592 | 1508 | 1685 | 1636 | 1106 |
| least split at SAE, column (mV) | schematic | 1299 | 1145 | 1451 | 1419 | 945 |
| least split at SAE, column (mV) | extracted | 1496 | 1390 | 1613 | 1598 | 1031 |
| offset sigma (mV) | schematic | 6.28 | 6.33 | 6.30 | 6.37 | 6.34 |
| offset sigma (mV) | extracted | 6.32 | 6.40 | 6.20 | 6.61 | 6.36 |
| offset mean (mV) | schematic | -0.29 | -0.94 | -0.23 | -0.41 | -0.31 |
| offset mean (mV) | extracted | -1.16 | -0.76 | -1.31 | -0.64 | -1.25 |
| read energy (pJ) | schematic | 6.28 | | | | |
| read energy (pJ) | extracted | 7.22 | | | | |

The extraction slows the read by 17 to 21 %: SAE fires later because of the SAE strap, and SAE
to the last Q grows because the latch, the SR stage and the Q driver carry their wiring. The later
SAE also leaves a larger split. Before the latch pull-ups the extracted offset sigma was about a
quarter above the schematic's, because the latch nodes carried part of one read into the next;
with them it is back within 0.25 mV of it.

The offset mean over all 160 amplifiers of each corner's set is 0.22 to 0.76 mV, with sigma
6.93 to 7.11 mV (`make yield-check` at commit 030ee61, record in `doc/yield_check.txt`,
extracted slices). At the least split of 1031 mV a bit lies over 140 sigma from failing, and at
the specification's 90 mV over 12 sigma. At a reduced split of 10 mV each corner's set counted
19 to 24 wrong reads of 320 against 24 to 26 predicted, inside the binomial bounds. The model's million-word record
(`make yield-record`, `doc/yield_record.txt`) saw no wrong read at the measured split. At three
sigma it lies inside its binomial bounds at four corners and 2 % above the prediction at sf, a
miss listed in `signoff/pending`.

The latch's input-referred noise is an estimate from two `.noise` analyses of one sense
amplifier (`sa_noise` bench): the kT/C noise held on OUT and OUTB when the access devices turn
off, plus the noise that arrives during regeneration from the metastable point. It is 0.80 to
1.14 mV on the extracted slice (worst ff). ngspice has no periodic noise analysis and its
devices are silent in transient, so this is an estimate, and no noise is in the other figures.

The macro bench writes a checkerboard to all 16 words, reads the even words then the odd ones,
writing each word's inverse straight after its read, then reads all words back in order. A word
counts only if it reads right and Q holds through the write that follows. Inputs come through
sky130_fd_sc_hd__buf_2 drivers with 100 ps edges, and each Q drives a sky130_fd_sc_hd__dfxtp_1
D pin and 10 fF.

![One read at ss](doc/img/read_ss.png)

One read at ss (cycle 50 of the macro bench, word 1, from the clean-clone run of commit
ca3397f, before the latch pull-ups). PRE_B rises 0.44 ns after the CLK pin, the wordline at
0.57 ns, SAE at 1.10 ns with a least split of 1.47 V, and the last Q settles at 1.97 ns. DONE
(0.94 ns) ends the wordline at 1.37 ns. `python3 -m
gulf_sense.macro events FOLDER --cycle N` prints these times for any access of a run.

## Real-number model

`model/sram16x16_rn.sv` runs the RTL sequencer on the kit's functional cell models around
equations for the array, the replica column and the sense amplifiers. Its access time is
t_clk_rwl + C_RBL (VDD - V_trip) / (k I_cell) + t_driver + tau ln(dV_out / |dV - V_os|) + t_q, with
the split dV = I_cell t / C_BL and a Gaussian offset for each amplifier from a fixed seed. The
`model` bench measures every parameter on its own block at the corner and compares the model with
a transistor run of the whole macro that writes two words and reads them back.

| corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| model access time (ns) | 1.211 | 1.995 | 0.897 | 1.760 | 1.477 |
| transistor access time (ns) | 1.247 | 2.020 | 0.924 | 1.787 | 1.524 |
| difference | 2.88 % | 1.26 % | 2.97 % | 1.53 % | 3.06 % |

## Layout

![col_slice4 as drawn](doc/img/col_slice4.png)

The four column slices of col_slice4 are drawn by `layout/col_slice4.py` (gdstk) at a 3.5 um
column pitch, 16.25 by 41.25 um with the supply and SAE straps. Each strip holds, from the
bitline end down, the precharge, the access devices, the latch and the footswitch, the sensing
and SR-latch stages, and the write driver. The latch quad is two rows with TAIL in the middle of
each (OUT A TAIL B OUTB above OUTB B TAIL A OUT), OUT and OUTB are routed as mirror images, and a
VSS shield runs along every strip edge. The latch pull-ups take one more row of each strip,
above its n-tap. `signoff run signoff/col_slice4.toml` passes DRC
(KLayout and Magic), LVS (188 devices, 21 ports) and extraction (142.7 fF of wiring, capacitance
only), and signoff gives an area of 670.2 um2. Without mismatch, the largest offset of the four
extracted slices is 1.75 mV at ss and 0.75 mV at tt and ff, against 0.75 mV for the schematic at
ss (row offset_systematic, at most 3 mV). The macro configuration simulates this extraction in
every bench that holds col_slice4. The picture is made by `$PYTHON_EXE layout/plot.py`.

## Ports

| port | direction | function |
|---|---|---|
| CLK | in | a rising edge starts an access; 100 MHz, 50 % duty in the benches |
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
| `make tables` | rebuilds the gm/ID, delay and threshold-mismatch tables in `gulf_sense/tables/` |
| `make yield-check` | the 40-sample offset set on the extracted slices at every corner, with the reduced-split read count against the yield prediction; writes `doc/yield_check.txt` |
| `make yield-record` | the model bench at every corner, then a million random word reads of the model at the measured split and at three offset sigmas against Phi; writes `doc/yield_record.txt` |
| `signoff sim signoff/sram16x16.toml ctrl_sim` | the sequencer's self-checking Icarus bench around the model, with the reset test |
| `signoff sim signoff/sram16x16.toml ctrl_flow` | the stock OpenROAD flow on the sequencer (`flow/run.sh`), with its slacks at the slow and fast libraries |

`.ci/run` installs from Debian the tools that are missing and Debian serves (make, ngspice, Icarus
Verilog, Yosys, netgen, KLayout, pip), stops with a message where only the machine image
provides one (signoff, Magic, OpenROAD and its flow scripts, the SKY130 PDK, a Yosys with
read_slang), installs the Python packages (with gdstk) and calls `make test`.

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
