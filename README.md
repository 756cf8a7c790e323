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

The figures below come from the clean-clone `.ci/run` of commit 690734d (`signoff run` on every
configuration), whose circuits are those of this revision. col_slice4, array16x16 and
replica_sae are simulated from their Magic extractions (capacitance only in the macro's benches),
and the synthesised sequencer from its netlist on the kit's cell transistors. The bitcell stays a
schematic for the read SNM, the write margin, the column bench and the long write, whose bitlines
carry estimated wire loads. The macro runs at a 5 ns cycle (2.5 ns high and low). The worst
corner is named. The [datasheet](doc/datasheet.rst) gives every row, the timing, the per-corner
figures, energy, standby current and area.

| figure | limit | result | worst corner | source |
|---|---|---|---|---|
| read access time, CLK to the last Q | 4.5 ns or less (stretch 3.0) | 1.95 ns (tt 1.22 ns) | ss | extracted |
| bitline split at SAE, least column | 90 mV or more | 487 mV | fs | extracted |
| sense-amplifier offset sigma, 40 samples, no trim | 12 mV or less (stretch 8) | 9.24 mV (stretch missed) | ff | extracted slices |
| bitcell read SNM, no mismatch, -40 and 85 C | 120 mV or more | 311 mV | sf, 85 C | schematic cell |
| checkerboard and inverse, words right with Q held | 32 of 32 | 32 at every corner | all | extracted |
| read energy per word | 8 pJ or less at tt | 7.59 pJ | tt | extracted |
| model access time against transistors | 15 % or less | 3.79 % | fs | model against extracted |
| sequencer bench failures, reset test | 0 | 0 of 12,000 accesses | | Icarus |
| sequencer setup and hold slack at a 5 ns period, 5 % derate | 0 ns or more | 0.041 ns, 0.124 ns | fast, fast | OpenROAD flow |
| sequencer routing violations | 0 | 0 | | OpenROAD flow |

Every own row of the four configurations is met as well. Of the stretch rows the access time is
met and the offset sigma is missed (9.24 mV against 8 mV at ff, and above 8 mV at tt and sf).
Among the own rows, precharge_lead holds PRE_B above VDD - 0.45 V, where the precharge and
equaliser PMOS are off, before any wordline, RWL or WEN reaches 20 % of VDD, at every corner
(least 61 ps, at ff). The run took 194.2 CPU minutes, 37 minutes on 8 cores. The clean-clone
run of commit 043bd76, whose cell draws its nsdm past its diffusion edges, gave the same figures
for every macro row from the same netlists, but took 295.2 CPU minutes (58 minutes on 8 cores):
an offset sample took about 29 s on average there against about 18 s in the run of 690734d. On
that machine CI is over its budget of 200 CPU minutes.

### Schematic and drawn blocks

The access time, split and energy are given first with every block a schematic, then with the
slices extracted (both from commit 721de19: `signoff sim signoff/sram16x16.toml macro
--schematic` at each corner and the runs of its clean clone), then with the array and replica
extracted too (clean-clone run of commit 8bcd9d7). These three rows are of the sense amplifier
before its access driver. The last row is the design of this revision, everything extracted (the
CI run above). The offsets are of amplifier 0 over the 40-sample set, read as the macro reads
(datasheet, "Offset and yield"), on the sense amplifier of this revision: the schematic ones from
`signoff sim signoff/sram16x16.toml sa_offset --schematic` at commit e129e60, the extracted ones
from `make yield-check` at commit f4195ec, whose slices are those of the CI run.

| figure | source | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| access time (ns) | schematic | 0.966 | 1.525 | 0.736 | 1.327 | 1.219 |
| | slices extracted | 1.141 | 1.837 | 0.864 | 1.593 | 1.420 |
| | slices, array and replica extracted | 1.212 | 1.966 | 0.915 | 1.703 | 1.501 |
| | with the access driver, all extracted | 1.215 | 1.949 | 0.923 | 1.699 | 1.499 |
| least split at SAE, macro (mV) | schematic | 1231 | 1237 | 1281 | 1527 | 877 |
| | slices extracted | 1090 | 1150 | 1100 | 1438 | 746 |
| | slices, array and replica extracted | 996 | 1007 | 1020 | 1268 | 679 |
| | with the access driver, all extracted | 694 | 779 | 711 | 1027 | 487 |
| offset sigma (mV) | schematic | 6.43 | 5.62 | 7.21 | 6.13 | 5.67 |
| | extracted slices | 8.34 | 7.39 | 9.24 | 8.10 | 7.40 |
| offset mean (mV) | schematic | -0.52 | -0.45 | -0.64 | -0.61 | -0.26 |
| | extracted slices | 0.25 | 0.01 | 0.75 | 0.35 | -0.20 |
| read energy, worst read (pJ) | schematic | 6.02 | 4.73 | 7.71 | 4.75 | 4.91 |
| | slices extracted | 6.88 | 5.42 | 8.81 | 5.49 | 5.59 |
| | slices, array and replica extracted | 6.96 | 5.39 | 8.94 | 5.47 | 5.67 |
| | with the access driver, all extracted | 7.59 | 5.91 | 9.87 | 6.00 | 6.30 |

The slices' extraction slows the read by 16 to 20 %, because SAE fires later behind the SAE strap
and the latch, the SR stage and the Q driver carry their wiring. With the replica drawn, WL to SAE
grows by another 26 to 72 ps, mostly from its RBL wire (11.1 fF against an 8 fF estimate). The
drawn wordlines are heavier than their estimate, so CLK to WL grows by 24 to 50 ps while RWL and
DONE stay where they were. Each cell then has less time before DONE closes its wordline, and the
least split falls by 67 to 170 mV. The read energy at tt rises by 0.08 pJ (design notes,
"Replica slower once drawn"). The access driver, which took the offset sigma from 22.9 to 7.4 mV
at ss, costs 0.5 to 0.9 pJ a read and 190 to 310 mV of split, because the latch draws on both
bitlines through the 1 um access devices until ACCESS cuts them off (design notes, "Offset of a
split still arriving"). The sigma of amplifier 0 moves by about 30 % at every corner between the schematic and
the extracted set, because Magic numbers the devices anew and each device then takes another
draw (design notes, "Offset after a redraw"). Over all 160 amplifiers the two sets agree within
4 % at every corner.

### Yield and noise

The offset is the split at SAE's 50 % rise at which Q flips, with the split developed as in a
read and SAE from the drawn replica (the datasheet's "Offset and yield" gives the bench). Over
all 160 amplifiers of each corner's set the mean is 1.11 to 1.19 mV and the sigma 6.45 to 7.92
mV (`make yield-check` at commit f4195ec, record in `doc/yield_check.txt`, extracted slices). At
the least split of 487 mV (macro bench at fs) a bit lies over 60 sigma from failing, and at the
specification's 90 mV over 11 sigma. At a reduced split of about 10 mV (7.4 to 14.8 mV as
measured at SAE) each corner's set counted 21 to 28 wrong reads of 320 against 16.8 to 31.0
predicted from each read's own split, inside the binomial bounds. The model's million-word
record (`make yield-record` at commit bb96971 with these offsets, `doc/yield_record.txt`) saw no
wrong read at the measured split, and at three sigma its wrong bits and words lie inside their
binomial bounds at every corner.

The latch's input-referred noise is an estimate from two `.noise` analyses of one sense
amplifier (`sa_noise` bench): the kT/C noise held on OUT and OUTB when the access devices turn
off, plus the noise that arrives during regeneration from the metastable point. It is 0.79 to
1.12 mV on the extracted slice (worst ff). ngspice has no periodic noise analysis and its
devices are silent in transient, so this is an estimate, and no noise is in the other figures.

### The macro bench

The macro bench writes a checkerboard to all 16 words, reads the even words then the odd ones,
writing each word's inverse straight after its read, then reads all words back in order. A word
counts only if it reads right and Q holds through the write that follows. Inputs come through
sky130_fd_sc_hd__buf_2 drivers with 100 ps edges and change 1.5 ns after each rising edge, and
each Q drives a sky130_fd_sc_hd__dfxtp_1 D pin and 10 fF.

![One read at ss](doc/img/read_ss.png)

One read at ss (cycle 50 of the macro bench, word 1, from the CI run above). PRE_B rises 0.32 ns
after the CLK pin, RWL at 0.62 ns and the wordline at 0.65 ns. DONE (0.79 ns) ends the wordline
at 1.10 ns, SAE rises at 1.21 ns with a least split of 0.85 V, and the last Q settles at 1.95 ns.
`python3 -m gulf_sense.macro events FOLDER --cycle N` prints these times for any access of a
run, and `python3 -m gulf_sense.plots read FOLDER PNG --cycle N` draws the plot.

The read path was mended before the array and the replica were drawn: precharge released ahead
of every line, DONE from its own detector on the replica bitline, a faster SR latch and a
predecode that fits a 5 ns cycle. The design notes give each step with its before-and-after
figures.

## Real-number model

`model/sram16x16_rn.sv` runs the RTL sequencer on the kit's functional cell models around
equations for the array, the replica column and the sense amplifiers. Its access time is
t_clk_rwl + C_RBL (VDD - V_trip) / (k I_cell) + t_driver + tau ln(dV_out / |dV - V_os|) + t_q, with
the split dV = I_cell t / C_BL and a Gaussian offset for each amplifier from a fixed seed. The
`model` bench measures every parameter on its own block at the corner and compares the model with
a transistor run of the whole macro that writes two words and reads them back.

| corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| model access time (ns) | 1.182 | 1.918 | 0.904 | 1.686 | 1.440 |
| transistor access time (ns) | 1.211 | 1.944 | 0.919 | 1.696 | 1.497 |
| difference | 2.42 % | 1.33 % | 1.66 % | 0.60 % | 3.79 % |

The figures are from the clean-clone run of commit 690734d, whose transistor runs simulate the
extracted array, replica and slices (each run prints the definition it used). The model bench's
transistor run keeps its own 10 ns clock.

## Layout

![col_slice4 as drawn](doc/img/col_slice4.png)

The four column slices of col_slice4 are drawn by `layout/col_slice4.py` (gdstk) at a 3.5 um
column pitch, 16.25 by 42.245 um with the supply and SAE straps. Each strip holds, from the
bitline end down, the precharge, the access devices, the latch and the footswitch, the sensing
and SR-latch stages, and the write driver. The latch quad is two rows with TAIL in the middle of
each (OUT A TAIL B OUTB above OUTB B TAIL A OUT), OUT and OUTB are routed as mirror images, and a
VSS shield runs along every strip edge. The access devices take their gates from ACCESS, a
local copy of SAE that runs down each strip's centre line between OUT and OUTB. Without
mismatch, the largest offset of the four extracted slices on the static bench is 0.25 mV at tt
and ss and 0.75 mV at ff (row offset_systematic, at most 3 mV).

![array16x16 as drawn](doc/img/array16x16.png)

The array (`layout/array16x16.py`) repeats the 6T cell of `layout/bitcell.py`, 3.5 by 2.3 um
with the schematic's device sizes, in 16 mirrored rows. Each group of four columns has a 2.4 um
strap column on its left with the well and substrate taps, VDD and VSS, and a via from each met2
wordline down to its poly, so groups and slices share the 16.4 um pitch and every bitline runs
straight down into its slice on met1. The replica column (`layout/replica_sae.py`, below) is
the same cell with its BL-side node tied to VSS, in the array's row pitch, above its dummy
drains, precharge, detectors and SAE driver.

<img src="doc/img/replica_sae.png" width="80" alt="replica_sae as drawn">

Every drawn block has its own configuration (DRC in KLayout and Magic, LVS, extraction and one
own row at tt, ss and ff), and `signoff/sram16x16.toml` gives each its `layout` key, so every
bench that holds it simulates its extraction. The KLayout deck that signoff runs has no rule for
the enclosure of diffusion and taps by their implant (nsd.5a and psd.5a, 0.125 um), and its Magic
DRC does not report a short one, so `tests/test_implants.py` checks both rules on the GDS of the
three blocks in pytest, with a planted case (`tests/faults/bitcell_nsdm_at_edge.patch`) that it
must find. The cell's pull-down diffusion runs on to its left and right edges, so the cell draws
its nsdm 0.13 um past both; past the right-hand column of the array and of the replica column
this lies outside the cells, and the sizes below include it. The areas and the own rows are signoff's (clean-clone run
of commit 043bd76).

| block | size (um) | area (um2) | own row | tt, ss, ff |
|---|---|---|---|---|
| col_slice4 | 16.25 x 42.245 | 686.48 | largest systematic offset on the static bench, at most 3 mV | 0.25, 0.25, 0.75 mV |
| array16x16 (resistive extraction) | 65.73 x 36.8 | 2,418.9 | far cell's wordline against the near cell's, at most 50 ps and 20 ps | 9.1, 3.3, 9.0 ps |
| replica_sae | 6.03 x 52.88 | 318.87 | RWL to SAE with four slices, at most 0.7 ns | 0.383, 0.585, 0.305 ns |

The macro's floorplan (the sequencer's die at the macro's height, the array above the slices,
the replica column on the right) gives about 108 by 79 um, 8,560 um2. The top level and the
placed sequencer are not drawn yet. The pictures are made by `$PYTHON_EXE layout/plot.py GDS PNG
WIDTH HEIGHT`.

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
| `make` | builds from source (sequencer synthesis, its CDL from OpenROAD's `write_cdl` turned into SPICE, typed-out netlists, the GDS of the drawn blocks) and runs the macro bench at tt, printing its figures |
| `make test` | what CI runs: the build, pytest, `signoff run` on every configuration in `signoff/`, then `signoff/pending` |
| `signoff run signoff/col_slice4.toml` | DRC, LVS and extraction of the drawn slices, their systematic offset, and the layout fault |
| `signoff run signoff/array16x16.toml` | DRC, LVS and resistive extraction of the drawn array, its wordline delay, and the missing strap via |
| `signoff run signoff/replica_sae.toml` | DRC, LVS and extraction of the drawn replica column, and its RWL to SAE delay |
| `make energy-split` | the macro bench at tt in a scratch copy with one supply a block, on the blocks as a leakage run simulates them, printing the read energy of each block |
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
inside CI's 120 minutes (194.2 CPU minutes for commit 690734d; 295.2 for commit 043bd76 on a
slower machine, over that budget).

## Layout of the repository

| folder | content |
|---|---|
| `spice/` | one block a file, hand-written SPICE; `array16x16.spice` and `sram16x16.spice` are typed out by the scripts beside them |
| `rtl/` | `sram_ctrl.sv`, the sequencer |
| `model/` | real-number SystemVerilog model of the macro, its bench and its yield loop |
| `sim/` | the sequencer's self-checking Icarus bench and its runner |
| `flow/` | OpenROAD-flow-scripts configuration, SDC, hooks and run script for the sequencer |
| `layout/` | one gdstk script a drawn block (bitcell, array, replica column, col_slice4), their shared layers and contacts (`drawing.py`), and the picture script |
| `synth/` | Yosys script, the OpenROAD CDL script and the CDL-to-SPICE header rewrite for the sequencer |
| `benches/` | ngspice decks; `macro_io.sp` is written by `python3 -m gulf_sense.macro stimulus` |
| `gulf_sense/` | sizing tables, raw-file reader, figures of the benches, the model bench and yield record, the datasheet's plots |
| `signoff/` | sign-off configuration, the specification's locked limits, the pending list |
| `doc/` | datasheet, design review table, design notes, the yield records |
| `tests/` | pytest tests of the Python code |
