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

Figures are from the transistor-level schematic (estimated wire loads, junction areas on every
device) in ngspice, through the project's sign-off tool `signoff`. col_slice4 is drawn and
extracted in its own configuration (see Layout below), but the macro's benches do not simulate
the extraction yet, and the real-number model is not built yet.

All figures below come from one clean-clone `.ci/run` of commit c3ec140 (`signoff run` on each
configuration), on the schematic unless marked. The worst corner is named.

| figure | limit | result | worst corner | source |
|---|---|---|---|---|
| read access time, CLK to the last Q | 4.5 ns or less (stretch 3.0) | 1.64 ns (tt 1.04 ns) | ss | schematic |
| bitline split at SAE, least column | 90 mV or more | 1017 mV | fs | schematic |
| sense-amplifier offset sigma, 40 samples, no trim | 12 mV or less (stretch 8) | 6.37 mV | sf | schematic |
| offset mean, 40 samples | own row, within 5 mV | -0.94 mV | ss | schematic |
| largest offset of the four slices, no mismatch | own row, 3 mV | 2.25 mV | ss | extracted |
| read SNM, no mismatch, -40 and 85 C | 120 mV or more | 311 mV | sf, 85 C | schematic |
| checkerboard and inverse, words right with Q held | 32 of 32 | 32 at every corner | all | schematic |
| read energy per word | 8 pJ or less | 6.15 pJ | tt (only) | schematic |
| model access time against transistors | 15 % or less | not built | | model |
| one column, split at SAE | own row, 90 mV | 927 mV | fs | schematic |
| first read after a VDD ramp with reset ends | yes | yes | tt | schematic |
| write with CLK held high 10 us: SAE peak, Q held | own row | 0.63 mV, held | ff | schematic |
| bitcell write through the write driver, WL to flip | own row, 1 ns | 0.37 ns | ss, -40 C | schematic |
| slice supply current in a held write | own row, 1.5 uA | 0.54 uA | ff | schematic |
| latch input-referred noise (estimate) | own row, 2 mV | 1.33 mV | ff | schematic |

The offset mean over all 160 amplifiers of the tt set is -0.52 mV, with sigma 6.77 mV, so at
the limits of the specification (90 mV split, 12 mV sigma) a bit is 7.5 sigma from failing and at
the measured figures far more (the two steps of `make yield-check`, run on the 40-sample tt set,
schematic, which also counted 22 wrong reads at the 10 mV split against 22.5 predicted).

The latch's input-referred noise is an estimate from two `.noise` analyses of one sense
amplifier (`sa_noise` bench): the kT/C noise held on OUT and OUTB when the access devices turn
off, plus the noise that arrives during regeneration from the metastable point. It is 1.19 mV at
tt and 1.33 mV at ff, the worst corner (schematic). ngspice has no periodic noise analysis and
its devices are silent in transient, so this is an estimate, and no noise is in the other
figures. Rows still open are listed in `signoff/pending`.

The macro bench writes a checkerboard to all 16 words, reads the even words then the odd ones,
writing each word's inverse straight after its read, then reads all words back in order. A word
counts only if it reads right and Q holds through the write that follows. Inputs come through
sky130_fd_sc_hd__buf_2 drivers with 100 ps edges, and each Q drives a sky130_fd_sc_hd__dfxtp_1
D pin and 10 fF.

![One read at tt](doc/img/read_tt.png)

One read at tt in the previous revision, before the sensing header was added (cycle 50 of the
macro bench, word 1, from `signoff sim signoff/sram16x16.toml
macro --corner tt`, schematic). PRE_B rises 0.25 ns after the CLK pin, the wordline at 0.36 ns,
SAE at 0.64 ns with a least split of 1.41 V, and the last Q settles at 1.00 ns. DONE (0.57 ns)
ends the wordline at 0.85 ns. SAE stays high until precharge returns after the falling edge, and
falls at 5.74 ns. `python3 -m gulf_sense.macro events FOLDER --cycle N` prints these times for
any access of a run.

## Layout

![col_slice4 as drawn](doc/img/col_slice4.png)

The four column slices of col_slice4 are drawn by `layout/col_slice4.py` (gdstk) at a 3.5 um
column pitch, 16.25 by 40.05 um with the supply and SAE straps. Each strip holds, from the
bitline end down, the precharge, the access devices, the latch and the footswitch, the sensing
and SR-latch stages, and the write driver. The latch quad is two rows with TAIL in the middle of
each (OUT A TAIL B OUTB above OUTB B TAIL A OUT), OUT and OUTB are routed as mirror images, and a
VSS shield runs along every strip edge. `signoff run signoff/col_slice4.toml` passes DRC
(KLayout and Magic), LVS (172 devices, 21 ports) and extraction (132.6 fF of wiring, capacitance
only), and signoff gives an area of 650.7 um2. Without mismatch, the largest offset of the four
extracted slices is 2.25 mV at ss and 0.25 mV at tt and ff, against 0.75 mV for the schematic at
ss (row offset_systematic, at most 3 mV). The extraction is not yet simulated in the macro, so
every macro figure above is from the schematic. The picture is made by `$PYTHON_EXE
layout/plot.py`.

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
