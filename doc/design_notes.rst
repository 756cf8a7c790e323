Design notes
============

Each entry is a design failure met on the way, with its cause and the fix taken. Figures name
the run that gave them and come from schematic simulation unless stated otherwise.

Sense amplifier latch too slow at L = 0.5 um
--------------------------------------------

The latch pairs were first drawn at nfet_01v8 2/0.5 for matching. At ss, 1.62 V, -40 C the latch
took 1.2 ns from SAE to 90 % of VDD apart, against 0.5 ns in the budget (scratch run of one
sense amplifier, 20 fF bitlines). The cause is the low current density of the long channel at
1.62 V. We moved the latch NMOS to two 2/0.25 devices in parallel on each side (1 um2 a side),
which resolves in 0.42 ns at ss. The offset sigma stays well inside the limit: 6.27 mV for slice
0 over the 40-sample set at tt (``signoff sim signoff/sram16x16.toml sa_offset --corner tt``).
The single 4/0.25 device tried on the way is not a characterised width, so each side is two
separate instances, which also keeps their mismatch independent.

Precharge release after the wordline
------------------------------------

With PRE_B from a plain and2_4 on the buffered clock, PRE_B rose about 50 ps after the wordline
at ss, so precharge fought the selected cell at the start of every access (sequencer SPICE run
at ss, wordline loads of 38 fF). PRE_B now comes from an o21a_4 that ORs the raw and the
buffered clock before the enable, so it rises a clock-buffer delay ahead of the wordline and
falls only after it.

Latch reset lost in synthesis
-----------------------------

Yosys, reading ``always_latch`` blocks through read_slang, folded the asynchronous reset into the
latch enable and data, so the mapped latches had no reset pin and DW was unknown after reset.
The input and data latches are now kit latches with reset (dlrtn_1 and dlrtp_1), instantiated
in the RTL with behavioural models for simulation.

Replica with one active cell
----------------------------

With k = 1 the replica took 0.45 ns from WL to SAE at ss and 0.39 ns at fs (scratch replica
bench, 20 fF bitlines, 100 fF on SAE). Because the bitline split at SAE is set by the detector
and driver delay, not by k, k = 2 was taken. It gives 0.34 ns at ss with a split of 0.97 V, and
0.30 ns at fs with 0.86 V.

Measures with ``param=`` in the write-margin deck
-------------------------------------------------

A ``.meas`` that used ``param=`` came out failed on its second evaluation in the write-margin
deck, and a failed measure keeps its old value. The deck now takes its figures in
``.control`` with ``meas`` and ``let``.

Whole-macro run time
--------------------

The macro deck holds 3,696 MOS devices: 3,168 in the macro (sequencer 882, array 1,536, four
col_slice4 640, replica 110) and the bench's input drivers and output flops. The first run at tt
(sparse solver, 20 ps maximum step) had not finished after 30 minutes of CPU. A 10 ns piece of
the same deck took 42 s of analysis with the default solver, 17.6 s with KLU, 6.9 s with KLU and
a 100 ps maximum step, and 5.4 s with device bypass added. Parsing took about 8 s in ngspice's
hs compatibility mode, which signoff selects.

The 100 ps maximum step with the default truncation-error tolerance (trtol = 7) put every edge
about 5 % late. On the first read of the pattern at tt the last Q settled at 1.044 ns against
0.996 ns with a 20 ps maximum step, and the wordline rose at 0.383 ns against 0.356 ns. With
trtol = 1 the 100 ps run gives 0.996 ns and 0.357 ns, at 1.55 times the CPU time of the loose
setting and a seventh of the 20 ps run's. The deck runs with KLU, bypass, a 100 ps maximum step
and trtol = 1. Bypass alone moved no figure by more than 0.02 %.

Timed with one ``signoff sim`` each at the final settings, one core a run, from the run
folder's first file to its raw file (the machine was otherwise lightly loaded):

.. list-table::
   :header-rows: 1

   * - Corner
     - Run time
     - Budget
   * - tt
     - 927 s
     - 1,200 s
   * - ss
     - 904 s
     - 1,200 s

Each whole-macro ngspice process holds about 2.7 GB. Five corners at once with three more runs
beside them ran the machine out of memory, and the kernel killed the fs run. ``make signoff``
now limits signoff's jobs to one per 3.5 GB of memory as well as one per core.

Near full-swing bitlines
------------------------

The split at SAE is 1.0 to 1.6 V over the corners, far above the 120 mV target. The bitcell
reads with 80 to 250 uA, not the few tens of uA that the budget assumed, and the replica,
detector and SAE driver take about 0.3 ns at tt, in which time the cell discharges most of a
20 fF bitline. Sensing is never at risk, but the swing costs read energy and precharge time:
at tt a read draws 6.0 pJ (limit 8 pJ) and at ff 7.8 pJ, of which about 0.9 pJ is the bitline
recharge. Cutting the wordline earlier, or a weaker access device, is the knob for the corner
work.

Sensing inverters conducting in writes
--------------------------------------

In a write SAE is low, so the PMOS access device passes the low bitline onto OUT or OUTB. A PMOS
cannot pull below about its threshold, and OUT stopped at 0.78 V (one sense_amp at tt, BL driven
to 0 V through 1 kohm, SAE low). The skewed sensing inverter on that output then sat in its
transition region and drew 8.6 uA for as long as the write lasted (2.9 uA at ff, 85 C). Sixteen
columns took about 1.2 pJ of a write, and a clock held high kept the current flowing.

The two sensing inverters now take their supply through one PMOS header (0.84/0.15) whose gate
is SAE inverted by a minimum inverter in each sense amplifier. With SAE low a sensing output
can only be held low, which is its idle value, so nothing races the SR latch when SAE rises.
The same scratch bench gives 0.074 uA at tt, 0.17 uA at ff and 0.19 uA at fs, 85 C, which is
leakage. The remaining path runs from VDD through the latch PMOS, the floating tail and the
access device into the driven bitline, all in subthreshold. SAE to Q with a 100 mV split rose
from 280 to 302 ps at tt and from 580 to 640 ps at ss (20 fF bitlines, scratch bench), because
the header delays the rising sensing output. The gate load on OUT and OUTB is unchanged, and
the offset sigma at tt over the 40-sample set went from 6.27 to 6.24 mV
(``signoff sim signoff/sram16x16.toml sa_offset --corner tt``, schematic).

The write current of the old sensing stage is a transient, not a steady current. In a scratch copy
of the ``write_current`` bench with the previous sense amplifier (tt, schematic), the slice drew
about 33 uA 8 ns after WEN with OUT at 0.80 V, then 7.3 uA at 98 ns and 0.03 uA at 1 us, because
the access device's subthreshold current keeps pulling OUT lower (0.64 V at 97 ns, 0.39 V at
10 us). An ordinary write of a few nanoseconds paid the full 8 uA a column. The row
write_current reads the slice from 58 to 98 ns after WEN and bounds it at 1.5 uA. The present
slice draws 0.54 uA at ff, its worst corner, all off-state leakage, while the previous sense
amplifier gives 7.35 uA at tt and 1.83 uA at ff there
(``signoff sim signoff/sram16x16.toml write_current``, schematic, and the same command in a
copy of the tree with the previous sense amplifier).

Latch noise above the hand estimate
-----------------------------------

The first cut quoted sqrt(kT/C) for 25 fF nodes, 0.4 mV, as the latch's input-referred noise.
The ``sa_noise`` bench estimates it from two ``.noise`` analyses of slice 0 (without KLU, which
breaks ``.noise``). The first takes the noise held on OUT minus OUTB when the access devices
turn off, with SAE low. The second holds the latch at its metastable point with SAE high and
integrates the output noise across the latch's pole, which gives the equivalent input variance
of the noise that arrives during regeneration. The two add, and the sum is referred to the
bitlines through the gain from a BL0 split to OUT minus OUTB with SAE low (1.000 at tt). The
figure is 1.19 mV at tt and 1.33 mV at ff, the worst corner (``signoff sim
signoff/sram16x16.toml sa_noise``, schematic). It is three times the hand figure, because the
noise is differential, each latch node holds about 12 fF rather than 25 fF, and regeneration
adds as much as sampling. The flat tail of the spectra above 30 GHz is kept, so the figure is
pessimistic. The row sa_noise bounds it at 2 mV, which raises a 12 mV offset sigma by 1.4 % in
quadrature. ngspice has no periodic noise analysis, so this stays an estimate.

Shorter offset search
---------------------

The offset bisection takes 8 steps over +/-64 mV (0.5 mV resolution against a 12 mV limit),
then the reads at +10 and -10 mV. One run without mismatch at tt took 13.9 s against 18 s with
11 steps (``signoff sim signoff/sram16x16.toml sa_offset --corner tt --samples 0 -j 1``, two
runs each), and the 40-sample set at tt took 447 CPU seconds. The offset without mismatch now
reads -0.25 mV, half the final bracket, against -0.03 mV before. Over the tt set the sigma
row gives 6.25 mV and the mean row -0.31 mV. Over all 160 amplifiers the mean is -0.52 mV and
sigma 6.77 mV, and the reduced-split check counts 22 wrong reads against 22.5 predicted
(bounds 10 to 37, ``python3 -m gulf_sense.offset yieldcheck``).

Column bench
------------

The ``column`` bench reads one column of 16 cells through col_slice4 and replica_sae, driven by
the sequencer's own kit gates (and3_4 for WL and RWL, clkbuf_8, o21a_4 for PRE_B, and2_2 for
RPRE_B), with three more col_slice4 loading SAE and PRE_B as the other slices do. It reads row 0
(holding 0), row 1 (holding 1) and row 0 again, because the output latch starts halfway between
states and only the later reads are sure to move Q. The read current comes from a separate cell
with WL and both bitlines at VDD. About 25 s a corner
(``signoff sim signoff/sram16x16.toml column --corner tt,ss,ff,sf,fs``, schematic, with the
slice's wiring estimate of the committed col_slice4):

.. list-table::
   :header-rows: 1

   * - Corner
     - Split at SAE (mV)
     - WL to SAE (ns)
     - Read current (uA)
   * - tt
     - 1305
     - 0.265
     - 144
   * - ss
     - 1157
     - 0.382
     - 97
   * - ff
     - 1457
     - 0.211
     - 201
   * - sf
     - 1432
     - 0.315
     - 149
   * - fs
     - 947
     - 0.329
     - 84

The write-margin bench now writes through the real driver. WEN comes from the sequencer's
and2_4 write gate, WL from and3_4 and DW through the driver's own inverter in col_slice4, and
the cell sits at the far end of the bitline. The flip takes 0.18 to 0.38 ns, worst at ss,
-40 C.

Circuit faults
--------------

Each fault was checked in a copy of the tree with the patch applied, against the clean tree at
the same corners (schematic, ``signoff sim``).

- ``bitcell_ratio_swapped`` swaps the pull-down and access widths, so the cell ratio falls from
  2 to 0.5. The read SNM falls to 62 mV at ff, 85 C, and 93 to 104 mV at ff and sf, against
  311 to 432 mV for the clean cell, so row read_snm catches it. It moves the model's inputs only
  a little: the split at SAE by -7 % (ss) to -13 % (fs), the read current by -0.5 to -3.5 %.
- ``write_stack_minimum`` draws the write driver's stacks at 0.42 um instead of 2 um. The cell
  never flips at fs and at ss, 85 C, and row write_flip catches it.
- Tying every replica gate to RWL was tried first. WL to SAE falls by 0.03 to 0.07 ns, but the
  split stays at 747 mV or more at fs, so no row that the latch's need for split justifies
  can catch it, and it is not used. An access device at L = 0.3 um (read current -20 %) and one
  at 0.84 um (+65 %) were also too mild for any row.

Crossings
---------

Each block's shortest bench ran once at the crossings, outside CI, without mismatch
(``signoff sim signoff/sram16x16.toml snm write_margin sa_offset column powerup long_write
--corner C --at vdd=V --at temp=T --samples 0``), and the macro bench at ff 1.62 V 85 C and fs
1.62 V -40 C (``signoff sim signoff/sram16x16.toml macro --corner C --at vdd=V --at temp=T``).
All figures are from the schematic with the sense amplifier of this revision. No block stopped
working and no row was missed. The design has no kit resistor or capacitor and every wire load
is a fixed capacitor, so the res and cap settings of a crossing change nothing here.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Read SNM (mV)
     - Flip (ns)
     - Offset (mV)
     - Column split (mV), WL to SAE (ns), read current (uA)
     - Long write SAE peak (mV)
     - Macro words, access (ns), split (mV), energy (pJ)
   * - ff 1.62 V 85 C
     - 349
     - 0.283
     - 0.25
     - 1165, 0.264, 132
     - 0.25
     - 32, 1.048, 1299, 5.08
   * - ff 1.62 V -40 C
     - 378
     - 0.299
     - 0.25
     - 1336, 0.260, 159
     - 0.006
     - not run
   * - fs 1.62 V -40 C
     - 449
     - 0.316
     - 0.25
     - 1109, 0.324, 101
     - 0.020
     - 32, 1.278, 1206, 4.94
   * - sf 1.62 V 85 C
     - 311
     - 0.307
     - 0.25
     - 1314, 0.308, 124
     - 0.036
     - not run
   * - ss 1.98 V 85 C
     - 451
     - 0.250
     - -0.25
     - 1245, 0.283, 128
     - 0.32
     - not run
   * - tt 1.62 V -40 C
     - 401
     - 0.341
     - -0.25
     - 1270, 0.313, 125
     - 0.004
     - not run

Every column read three words right, the power-up read ended and Q held through the long write
at every crossing. The offsets of +/-0.25 mV are half the search's last bracket. The power-up
read also ended at all five corners (``signoff sim ... powerup --corner tt,ss,ff,sf,fs``), and its
row now runs at every corner in CI. The table is from the schematic at the 2.5 um column pitch;
it was not run again on the extracted slice.

Edge slices offset by coupling to the straps
--------------------------------------------

On the first extraction of col_slice4 the middle slices read +/-0.25 mV without mismatch, but
slice 3 read +23.75 mV and slice 0 -6.75 mV at tt. Below the access devices nothing lay
between the OUT and OUTB tracks of neighbouring slices, and Magic coupled them by 0.40 fF
across each strip edge. At the two ends that coupling went to the VSS strap instead, and slice
3's OUTB saw 0.59 fF to the SAE strap against 0.22 fF on OUT. A VSS shield on met1 and li1 now
runs along every strip edge from the latch down to the p-tap below the footswitch, and the
coupling between neighbours fell to 0.08 fF.

The order of the two met2 wires that cross in the lower latch row moves every slice by about
2.5 mV. With OUT's wire above OUTB's, tt and ff read +2.25 to +2.75 mV and ss +0.25 mV. The
other order is drawn, and its worst figure is 2.25 mV at ss, against 0.75 mV for the schematic
(``signoff run signoff/col_slice4.toml`` and ``signoff sim signoff/col_slice4.toml sa_offset
--corner ss --schematic``). The row offset_systematic bounds the largest of the four at 3 mV.
The planted asymmetric wire (about 0.8 fF more on OUT of slice 2) moves that slice to -14.75 to
-16.25 mV.

Three rules met while drawing were new to us. Magic's licon.9 with
psdm.5a needs a poly contact 0.235 um from P diffusion, p-taps included. KLayout's difftap.3 and
npc.2 fire on diagonal spacings. The footswitch (3/0.15) is drawn as two 1.5 um fingers so that
TAIL sits on the centre line, and LVS merges them.

Noise bench on the extracted slice
----------------------------------

The first ``sa_noise`` run on the extracted slice printed no noise figure at tt. With SAE high
and no split, the operating point came out in a stable state (OUT at 0 V, OUTB at VDD) rather
than the metastable one, so the bench's own guard refused it. On the schematic the two halves
are exactly alike and Newton stays on the symmetric solution, but the extracted halves differ in
their junction areas. A ``.nodeset`` of both outputs at 0.41 VDD (the schematic's metastable
level at tt, 0.733 V) now starts the solver there. The extracted slice reads 1.02 mV at tt,
0.82 mV at ss and 1.15 mV at ff (``signoff sim signoff/sram16x16.toml sa_noise --corner C``),
with OUT and OUTB equal within 1e-8 V at the operating point.

Extracted slices in the macro
-----------------------------

The macro configuration gives col_slice4 its layout, so every bench that instantiates the slice
simulates Magic's extraction (capacitance only). The array and macro wire loads were rescaled to
the drawn 3.5 um column pitch at the same time: a wordline is 56 um (5.6 fF at each end,
50 ohm), the lines over the array to the replica column 10 + 56 um (13.2 fF) and the lines
across the four slices 10 + 65 um (15 fF). The bitlines keep the estimated 2.5 um row pitch,
since the bitcell is not drawn.

The extracted macro holds 3,232 MOS devices (each slice 176, against 172 in the schematic,
because each footswitch is drawn as two fingers), 2,547 capacitors
(2,372 of them from the four extractions) and 48 resistors, and the macro deck 3,760 MOS
devices with its drivers and flops. One ``signoff sim signoff/sram16x16.toml macro --corner C``
each, with about eight other jobs on the machine:

.. list-table::
   :header-rows: 1

   * - Corner
     - CPU time
     - Wall time
     - Memory
   * - tt
     - 894 s
     - 982 s
     - 2.78 GB
   * - ss
     - 904 s
     - 990 s
     - 2.78 GB

The extraction slows the read. At ss, in cycle 50 of the macro bench (word 1), SAE rises
0.09 ns later (1.103 ns against 1.015 ns on the schematic), because the SAE strap and the four
slices' local inverters add load, and SAE to the last Q grows from 0.654 ns to 0.871 ns, because
the latch, the SR stage and the Q driver carry their wiring (``python3 -m gulf_sense.macro events
FOLDER --cycle 50`` on both runs). Access time rises by 17 % at tt and 19 % at ss, and stays far
inside the 4.5 ns limit and the 3 ns stretch.

Before the latch pull-ups below, the 40-sample offset sets (``make yield-check`` at commit
77912e1) gave a sigma of 7.40 to 7.96 mV on the extracted slices, against 6.24 to 6.37 mV on the
schematic, with means of -0.24 to -2.04 mV, from the same seeds and device sizes. The cause was
found with the column read at sf (note "Column read at sf after the extraction"): the latch nodes recovered slowly enough to carry
part of one read into the next, and the sigma returned to the schematic's figure once they were
pulled up between reads.

Data latches opened by the latched write request
------------------------------------------------

The data latches now open only in the low phase ahead of a write (review R15). The first cut
gated them with the latched write request. When a read follows a write, WEN falls one gate
delay after the falling clock, but the latched request falls a latch delay later, so the
latches opened for a moment and the zero-delay ``ctrl_sim`` bench saw DW move at 289 points.
The request is now taken from the EN and WE pins (``nor3b_2`` of the clock, WEN and EN & WE),
which removes the race. At tt (macro bench, extracted slices) the worst read fell from
7.098 pJ to 6.962 pJ and the mean over the 32 reads from 5.884 pJ to 5.679 pJ, with 32 of 32
words and the access time unchanged (1.2258 to 1.2247 ns). The worst read drops by only
0.14 pJ because the macro bench holds D between writes. A read followed by a read saves
0.28 pJ, since ``data_open`` and the 16 latch gates no longer switch every cycle.

Sequencer netlist through write_cdl
-----------------------------------

The synthesised netlist now reaches SPICE through OpenROAD's ``write_cdl`` with the kit's CDL,
and ``synth/netlist_to_spice.py`` only rewrites the header into the interface order with VDD
and VSS. Old and new paths gave the same 65 ports and the same devices in the same order, and
the tt macro run on the new netlist gave a ``macro_reads.txt`` identical to the old one.
OpenROAD silently drops a constant ``assign`` to a port, so the converter fails on a port that
sits on no cell.

Timing checks on the clock gates in the stock flow
--------------------------------------------------

The SDC gives every gate that combines the clock with a select a setup and hold data check
(review R12), and the flow prints the count of select pins that no check reaches (21 pins,
0 unconstrained; 20 without the checks). Four traps were met on the way.

- ``write_sdc`` drops ``set_disable_inferred_clock_gating``. From floorplan on, the inferred
  check on the data gate came back and wanted the write request before the falling edge
  (-2.55 ns), although it may arrive late in the low phase by design. The flow's
  ``LAYER_PARASITICS_FILE`` hook, which runs right after each stage reads its SDC, sets the
  disable again.
- The hold multicycle also moved the inferred check on ``write_gate`` by a cycle (-9.84 ns).
  Inferred gating is disabled on every gate, and each gate has data checks only.
- Hold repair in CTS crashed with RSZ-3009 when ``precharge_gate/B1`` fell under the hold
  margin, because its only load is dont_touch. The gate hold margin and hold uncertainty are
  0.05 ns.
- STA took the data latches' closing edge through WEN, 1.81 ns after CLK at the slow library,
  although WEN rises only after the clock has already closed the gate. The WEN arc of
  ``data_gate`` is disabled, which leaves the clock path (0.80 ns) and sets the 1.0 ns hold.

An input latch that is open when its input arrives borrows time, and OpenSTA reports its D
check at a slack of exactly zero (ORFS's ``finish__timing__setup__ws`` reads 0). The flow's
figure leaves those zero D checks out and takes the worst of the gate checks, which carry the
borrowed time. The output loads in the SDC were measured on the macro schematic at tt (WL
26 fF, RWL 15 fF, PRE_B 68 fF, RPRE_B 14 fF, WEN 99 fF, DW 7 to 19 fF). The flow adds no port
buffers (``DONT_BUFFER_PORTS``), so the routed netlist has the cells that the transistor benches
simulate.

Setup and hold time
-------------------

At ss the first cut's predecode needs about 2.2 ns (review R12), and the routed sequencer meets
a 2.5 ns setup with 0.324 ns of slack at the slow library and 1.846 ns at the fast one. The
data latches close about 0.8 ns after CLK at the slow library, so the hold time is 1.0 ns (hold
slack 0.137 ns slow, 0.094 ns fast). The predecode was not made faster. The ``setup`` bench
drives the synthesised sequencer with a real replica_sae and the macro's wordline loads, moves
the inputs at 2.5 ns before each edge and 1.0 ns after it, and checks every unselected line
and the wordline delay. On earlier cuts of the deck at ss it still worked with a 1.5 ns setup
and failed at 1.0 ns (wordline 130 ps late), and worked with a 0.5 ns hold and failed at 0.2 ns
(8 of 10 accesses right).

Model parameters
----------------

The model bench measures its parameters on the blocks, and four of its first cuts read them
wrong.

- The detector's trip point taken from the transient (RBL where DET crosses VDD/2) came out at
  0.19 V at tt, because RBL falls at about 15 V/ns and the detector lags it. The bench now sweeps
  RWL in DC with the replica precharge on and reads the static trip point (0.871 V at tt).
- A DC sweep of the replica precharge gate with RWL high never reached the trip point, because
  the 1 um precharge device holds RBL at only 0.24 V against the two active cells. The sweep runs
  on RWL instead.
- Bitline and RBL slopes taken 50 to 250 mV below VDD gave a replica bitline of 27 fF, because
  RWL coupling first lifts RBL by 40 mV while the wordline is still rising. The bench takes the
  fastest 200 mV fall after the line's peak (17.8 fF at tt).
- Storing the reference words with ``.ic`` on the 256 cells made the operating point at ss take
  about 260 s of a 286 s run (dynamic gmin stepping at -40 C, with the SR latches near
  mid-rail). The reference run now writes its two words first, which costs 20 ns of transient
  and keeps the whole reference at about 70 s at ss.

ngspice started outside signoff's own settings spent 385 s expanding the macro deck against 15 s
inside them, so the command runs its decks from the signoff run and refuses to run without the
``SIGNOFF_`` variables. The bitcell_ratio_swapped fault moves the model's inputs but not its
access time (tt: bitline capacitance +12 %, CLK to WL +6.7 %, column split -7.9 %, model split
-15 %, I_cell -0.5 %, model access time 0.0 %, transistor access time +0.1 %), because the
replica times the read with its own cells, which the patch leaves alone. The row model_agreement
therefore cannot catch it, and its entry stays on read_snm.

Column read at sf after the extraction
--------------------------------------

The first clean-clone run with the extracted slice in the macro configuration missed the row
column_reads at sf (1.62 V, -40 C): 2 of 3 reads right. The column bench reads 0, 1 and 0 at a
5 ns cycle, and the 1 read right after the 0 came out as 0, with a split of 1.45 V at SAE. After
the first read SAE falls at about 4.8 ns, and OUT (resolved low) and TAIL rise together through
the 0.42 um access device alone, which carries about 25 uA at sf and -40 C. OUT reached only
0.88 V by 6.0 ns and still lay 0.26 V under OUTB at 6.5 ns (1.416 V against 1.678 V). When the
next wordline rose, BLB fell to 0.05 V, but OUTB did not fall below OUT through the access device
before SAE, so the latch resolved the old way. On the schematic OUT had reached 1.58 V at 6.5 ns
and the read came out right, so the extracted wiring on OUT and TAIL is what tips it. The macro
bench, at its 10 ns cycle, reads 32 of 32 words at sf on the extraction (commands:
``signoff sim signoff/sram16x16.toml column --corner sf``, with and without ``--schematic``, and
a copy of the run deck that saves the slice's inner nodes).

The fix gives each latch output a pull-up to VDD through two 0.42/0.15 PMOS in series, one gated
by SAE and one by PRE_B, so it conducts only while the latch is off and the bitlines are being
precharged. It stays off while the latch resolves (SAE high), and off while the split passes onto
the latch (PRE_B high). The low output now returns to within 0.1 V of VDD 1.2 to 1.4 ns after
SAE falls at ss and sf, and the column bench reads 3 of 3 at every corner on the extraction
(sf: 1598 mV split). The pull-ups are drawn in one new row of each strip, in a 1.2 um gap above the n-tap,
so col_slice4 grows from 16.25 x 40.05 to 16.25 x 41.25 um (650.73 to 670.23 um2) and still
passes DRC, LVS and its layout fault. On the extracted slice at sf, OUT is at 1.620 V and OUTB at
1.643 V by 6.5 ns, against 1.416 V and 1.678 V before. The same history had been inflating
the offset: with the latch starting each read from the same level, the 40-sample sigma of the
extracted slice falls from 7.9 to 8.5 mV to about 6.3 to 6.4 mV (tt and ss), back to the
schematic's figure. The read energy at tt rises by about 0.26 pJ and the access time by about
25 ps. The first clean-clone run after the fix gives every figure at every corner (README).

Precharge still on when the line opens
--------------------------------------

The o21a_4 precharge gate of the earlier fix raised PRE_B ahead of the wordline at its 50 %
point, but on the extracted slices the first wordline, RWL or WEN reached 20 % of VDD while PRE_B
was still below VDD - 0.45 V, where the precharge and equaliser PMOS conduct (review R16). The
macro bench's least lead over its 64 accesses was -157 ps at tt, -236 at ss, -190 at ff, -345 at
sf and -70 at fs (design of 41809a5, extracted slices). PRE_B carries the precharge, equaliser
and latch pull-up gates of 16 columns behind the o21a_4's drive-4 output stage.

PRE_B now comes from an o21ai_4 on the pin clock, the buffered clock and enable, into an
inv_16. The wordline and RWL gates take the clock on pin C, the bottom of the and3_4's NMOS
stack, which adds 15 to 40 ps to CLK to WL and leaves the flow's gating checks as they were.
RWL is the first line to open, and WEN opens 10 to 40 ps after the wordlines, so a write no
longer fights precharge either. No new clock net feeds a clock gate, so ``flow/clock_gates.tcl``
is unchanged, and the least gating hold slack at the fast library rose from 0.094 to 0.124 ns
(precharge_gate/B1).

A scratch deck (clock buffer, the driver, four extracted col_slice4 on PRE_B, an and3_4 RWL into
30 fF) compared drivers. Its leads run 23 to 32 ps above the macro's.

.. list-table::
   :header-rows: 1

   * - PRE_B driver
     - Lead at ff (ps)
     - Lead at tt (ps)
     - Driver and clock energy at tt (fJ a cycle)
   * - o21a_4 (before)
     - -157
     - -119
     - 746
   * - o21ai_4 and inv_16 (taken)
     - 70
     - 113
     - 901
   * - o21ai_4 and inv_12
     - 56
     - 101
     - 865
   * - o21ai_4 and inv_8
     - 15
     - 61
     - 828
   * - o21ai_2 and inv_8
     - -17
     - 20
     - 783

Every smaller driver leaves the macro's ff lead near zero or below, so the inv_16 stays. It
costs 0.14 pJ of read energy at tt and 17 ps of access time at tt (43 ps at ss) in the macro
bench on the extracted slices. The new row precharge_lead holds the precharge lead at 0 ps or more at
every corner.

Predecode too slow for a 5 ns cycle
-----------------------------------

The dlrtn_1 input latches gave Q only, and synthesis built the predecode from or3b_1 and nor3_1,
so the path from the latches opening to the row gate took 2.67 ns at ss_n40C_1v60 and arrived
0.32 ns late at a 5 ns period (review R22). The latches are now dlrbn with both outputs, and the
predecode is two inverting levels of kept kit cells (nand3_1 on A[1:0] with enable, nand2_1 on
A[3:2], then nor2_1 for each row). The path takes 1.94 ns at the slow library (latch 1.235 ns,
nand3_1 0.342 ns, nor2_1 0.360 ns), with 0.517 ns of gating setup slack at a 5 ns period. The
latch is the largest part left. The data gate takes the pin clock, so the data latches close
early enough for the 1.0 ns hold time. The fast library's setup slack of 0.039 ns at 5 ns is EN
to the enable latch, because the 2.5 ns setup time equals the low phase and the input arrives
as the latch opens.

Before the cycle time was changed, the flow, the setup bench and the macro bench ran once at a
5 ns period on the sequencer work alone (commit edb1d04, before the replica and sense amplifier
changes merged), outside CI. The flow gave 0.274 ns of setup slack at the slow library, 0.124 ns
of hold slack at the fast one, no routing violation and no unconstrained gate pin. The setup
bench passed at every corner (glitch at most 0.46 %, wordline at most 7.5 ps late, 10 of 10
accesses). The macro bench on the extracted slices read 32 of 32 words at every corner, with
access times of 1.265 ns at tt, 2.063 at ss, 0.937 at ff, 1.821 at sf and 1.552 at fs, within
6 ps of the same design at 10 ns. In the 5 ns macro bench the inputs change 1.5 ns after each
rising edge, because the 2.5 ns point is the falling edge itself and the driven pins would
otherwise change inside the setup time.

Bitlines swung the whole supply
-------------------------------

In the column bench at tt, WL rose at 0.39 ns, DONE at 0.60 ns, SAE at 0.74 ns and WL fell at
0.92 ns, and the low bitline was below 0.1 V by 0.81 to 0.85 ns, so every read swung a bitline of
every column the whole supply (review R21). DONE came two stages behind the SAE detector, and
only the path from RBL through DONE to the wordline gates sets that swing.

DONE now comes from its own skewed inverter on RBL (8/0.42 PMOS over NMOS, trip point 1.01 V at
tt, 0.81 V at ss, 1.27 V at ff, 0.71 V at sf and 1.05 V at fs, DC sweeps at each corner's supply
and temperature). Eight replica cells are active instead of two, and the done inverter is an
inv_6. DONE rises 45 ps after the wordline at tt, the wordline closes 0.26 ns after it opens,
and the low bitline swings about 1.0 V in the column bench and 1.2 V in the macro. SAE still
comes from the plain detector and fires about 40 ps after the wordline has closed. Writes keep
their full wordline, because DONE rises only in reads.

The read energy by block comes from ``make energy-split``, which writes a scratch copy of the
macro bench in which every block draws from its own supply and runs it at tt. The extracted
col_slice4 has one VDD net, so each device's VDD terminal moves to its block's net by the node on
its other terminal. The sum of the blocks equals the macro bench's own figure to 2 fJ. Extracted
slices, 10 ns cycle, worst read and mean of the 32 reads, in pJ:

.. list-table::
   :header-rows: 1

   * - Block
     - Before, mean
     - Before, worst
     - After, mean
     - After, worst
   * - Precharge and bitlines
     - 1.638
     - 1.783
     - 1.260
     - 1.321
   * - Sequencer
     - 1.336
     - 1.980
     - 1.467
     - 2.099
   * - Sense amplifiers
     - 1.625
     - 1.845
     - 1.609
     - 1.806
   * - Replica
     - 1.128
     - 1.128
     - 1.184
     - 1.183
   * - Q drivers
     - 0.221
     - 0.423
     - 0.210
     - 0.407
   * - Write drivers
     - 0.002
     - 0.071
     - 0.002
     - 0.071
   * - Wells and wiring
     - -0.006
     - -0.011
     - -0.004
     - -0.005
   * - Total
     - 5.945
     - 7.220
     - 5.727
     - 6.882

"Before" is the design of 41809a5 at a 10 ns cycle, and "after" the design of this change at
its 5 ns cycle (``make energy-split`` at commit 1fcb8ab). The array draws nothing, and the wells
and wiring return their charge within a cycle.

The worst read is the one read of the pattern that flips Q and is followed by a write of the
other data (cycle 33). The data latches open in its low phase, ahead of the write, so the 16 DW
lines flip inside the read's window and add 0.65 pJ in the sequencer and 0.07 pJ in the write
drivers. The bitlines cost 0.54 pJ a volt of swing, and 0.62 pJ of the precharge block does not
scale with the swing: it recharges the sense amplifier outputs, which fall to VSS in every read.

6.0 pJ at tt was not reached. Three attempts on the DONE path were measured over reads 19 to 23
(no Q or DW flip) in the scratch copy at tt on the extracted slices, against 5.482 pJ for the
design of 41809a5:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Bitlines (pJ)
     - Sequencer (pJ)
     - Replica (pJ)
     - Total (pJ)
     - Swing (V)
   * - Design of 41809a5
     - 1.596
     - 1.366
     - 1.129
     - 5.482
     - 1.81
   * - 1: DONE detector on RBL, eight cells, inv_6 (taken)
     - 1.273
     - 1.381
     - 1.178
     - 5.226
     - 1.20
   * - 2: 16 cells, 16/0.42 DONE PMOS, DONE reset from RPRE_B, inv_16
     - 1.210
     - 1.435
     - 1.455
     - 5.500
     - 1.08
   * - 3: four cells, 4/0.42 DONE detector, inv_4
     - 1.428
     - 1.368
     - 1.141
     - 5.336
     - 1.50

- Attempt 1 stopped at the done inverter and the and3_4. DONE to the wordline falling takes
  0.215 ns in the column bench, most of it the and3_4 from pin C into the wordline.
- Attempt 2 cut the swing from 1030 to 842 mV in the column bench, but the wordline fell only
  30 ps earlier, and the larger DONE devices, the reset device and the inv_16 cost more than the
  bitlines gave back (+0.27 pJ). Smaller steps (inv_12 alone, or with a 12 um DONE PMOS) gave 974
  and 896 mV, worth 0.03 and 0.07 pJ, about what their own capacitance costs.
- Attempt 3 saved 0.04 pJ in the replica, and the later wordline cost 0.16 pJ on the bitlines.

Even a swing of zero would give back only 0.65 pJ more. The rest of the worst read lies in the
DW flip of the next write, the sense amplifiers (1.40 pJ in every read, 1.85 pJ when Q flips)
and the sequencer's clock (1.38 pJ, of which the precharge gates take 0.50 pJ), so the tt read
stays above 6.0 pJ. The least split stays far above 270 mV: 766 mV at fs in the macro bench, 695
mV at fs in the column bench, 503 mV over the 40-sample mismatch set at fs, and 855 mV over the
six crossings of the column bench (fs, -40 C), all on the extracted slices with the replica of
this change and the sequencer gates of 41809a5. On the merged design (commit f4e1429), the column
bench at the six crossings (``signoff sim signoff/sram16x16.toml column --corner C --at vdd=V --at
temp=T``, outside CI) reads 3 of 3 everywhere, with splits of 867 mV at ff 1.62 V 85 C, 1011 mV at
ff 1.62 V -40 C, 822 mV at fs -40 C, 973 mV at sf 85 C, 912 mV at ss 1.98 V 85 C and 1000 mV at
tt 1.62 V -40 C. The 40-sample mismatch set of the column bench at fs (``--samples 40``) gives
splits of 440 to 788 mV (sigma 80.6 mV) with every sample reading 3 of 3.

SR latch on the path to Q
-------------------------

SAE to Q was split stage by stage on the extracted column bench, with slice 0's nodes saved
(``python3 -m gulf_sense.model path``, 50 % points, worst of a read of 1 and of 0). The SR latch
was the largest stage at every corner. Its set pfets were 0.42 um against 0.84 um series nfets,
and HOLD_QB carried the Q driver's 3 um of gate. Only the two set pfets and the HOLD_QB pull-down
stack are on the path to Q, because Q follows HOLD_QB. The set pfets are now 0.84 um, the
feedback pfets and the HOLD_Q pull-down stack 0.42 um, and the Q driver 1.5/0.75 um instead of
2/1 um. Column bench, extracted, in ps:

.. list-table::
   :header-rows: 1

   * - Corner
     - Latch
     - Sensing
     - Gate
     - SR latch, before and after
     - Q driver, before and after
     - SAE to Q, before and after
   * - tt
     - 64
     - 126
     - 59
     - 180, 107
     - 106, 88
     - 513, 430
   * - ss
     - 150
     - 214
     - 97
     - 294, 162
     - 180, 133
     - 907, 737
   * - ff
     - 21
     - 90
     - 43
     - 128, 81
     - 72, 67
     - 337, 292
   * - sf
     - 100
     - 214
     - 72
     - 300, 145
     - 151, 126
     - 834, 644
   * - fs
     - 115
     - 134
     - 86
     - 206, 132
     - 141, 117
     - 621, 546

- The wider set pfets alone raised the tt read energy by 0.073 pJ, because SET_B and RESET_B
  pulse in every amplifier on every read. The lighter Q driver and the 0.42 um feedback parts
  took that back and 0.045 pJ more.
- Sensing inverters with 0.84 um pfets were 39 ps faster at ss, but with a 0.3 mV split at fs the
  losing sensing output rose to 0.87 V instead of 0.62 V, which eats the margin against setting
  and resetting the SR latch at once. They stay at 0.42 um.
- A stronger SAE_B inverter gained nothing, because the sensing header is not what waits.
- The latch and sensing stages wait for SAE, whose 10 to 90 % rise is 458 ps at tt and 642 ps at
  ss. Doubling the SAE driver (schematic, ss) cut SAE to Q by 44 ps and WL to SAE by 63 ps, at the
  cost of 170 mV of split and its own energy, so it was not taken in this round.

col_slice4 grows to 16.25 x 41.665 um (677.06 um2) and passes its sign-off with both layout
faults caught.

Offset after a redraw
---------------------

The 40-sample offset set at sf on the extracted slice read 6.61 mV before the SR latch change and
6.78 mV after, with 8.12 and 7.75 mV for two intermediate drawings. The schematic set, where
every device keeps its draw, read 6.22, 6.22 and 6.18 mV, so the amplifier's offset did not
change. Magic numbers the devices anew after a layout change and ngspice hands out the mismatch
draws in netlist order, so every redraw of col_slice4 is a fresh 40-sample draw, with a standard
error of about 11 % on the sigma.

Yield record at sf
------------------

The million-read record of 030ee61 read 23,765 wrong bits at sf against a bound of 23,701. The
yield loop draws its offsets and, before this change, its data words from the same ``$random``
stream. With the offset draws held fixed, the old data words spread the wrong-bit count far wider
than binomial over five seeds (chi-square 17.5, p = 0.004), and the record's seed was a +3.0
sigma case. Data words from their own xorshift64* generator give a binomial spread (chi-square
1.8, p = 0.88), and the offset draws follow Phi in both tails. The loop calls only the read
decision, never the latch time, so late decisions were not the cause. Neither the model nor the
prediction changed. ``make yield-record`` at commit 721de19 reads 24,049 wrong bits at sf against
24,016 predicted (bounds 23,555 to 24,474), and every case at every corner lies inside its
bounds.

Access terms of the read path
-----------------------------

The macro bench prints the three terms of its slowest read. Before is the design of 41809a5 at
its 10 ns cycle, after is commit 721de19 at 5 ns, both on the extracted slices (``signoff sim
signoff/sram16x16.toml macro --corner C``), in ns:

.. list-table::
   :header-rows: 1

   * - Corner
     - CLK to WL
     - WL to SAE
     - SAE to Q
     - Access
   * - tt
     - 0.365, 0.377
     - 0.377, 0.331
     - 0.507, 0.433
     - 1.249, 1.141
   * - ss
     - 0.573, 0.603
     - 0.561, 0.489
     - 0.892, 0.745
     - 2.025, 1.837
   * - ff
     - 0.287, 0.295
     - 0.304, 0.273
     - 0.336, 0.297
     - 0.928, 0.864
   * - sf
     - 0.486, 0.504
     - 0.488, 0.446
     - 0.818, 0.643
     - 1.792, 1.593
   * - fs
     - 0.467, 0.485
     - 0.446, 0.378
     - 0.621, 0.557
     - 1.534, 1.420

CLK to WL grows by 8 to 30 ps with the clock on the bottom of the wordline gates. WL to SAE
shrinks by 31 to 72 ps because eight replica cells pull RBL down faster, and SAE to Q by 39 to
175 ps with the SR latch change. The least split at SAE falls from 1106 to 746 mV (fs), and the
tt read energy from 7.22 to 6.88 pJ.

Macro runs lost to memory
-------------------------

The first clean-clone run of commit 721de19 lost all five macro bench runs (ngspice killed with
exit code -9, the kernel's out-of-memory report in its log) while five schematic macro runs of
about 2.7 GB each ran beside it on the same 24 GB machine. Every other row passed. The macro
bench was run again at each corner in the same clone, and further whole-macro runs were started
only while CI was not running. The Makefile's job count already keeps CI itself within memory.
The clean-clone run of commit f4e1429, alone on the machine, passed both configurations in 132
CPU minutes and gave the same macro figures.

Wordline bench stalled on the resistive extraction
--------------------------------------------------

The array's own row needs its wordlines extracted with resistance, because a capacitance-only
extraction puts all 32 gates of a row on one node and reads about 3 ps whatever the straps
(review R19). The resistive extraction holds 2,048 transistors, 15,333 resistors and 22,156
capacitors on 9,436 nodes, and the n-well pieces of VDD reach 10 Gohm. On it the first bench
spent about 9 minutes on the operating point, where every cell sits balanced at its metastable
point, and the transient then did not reach 0.3 ns in two minutes with ngspice's default sparse
solver. The bench now powers up with row 5's wordline and the write drivers on, so that row
holds a known state without an operating point, and runs on KLU, which gives the whole 2.3 ns in
about two CPU minutes a corner. At tt it reads 9.06 ps, where the capacitance-only extraction
read 2.9 ps in 34 seconds.

One missing strap via passes 50 ps
----------------------------------

With a strap column on the left of every group, the far group's cells sit at most 14 um of poly
from a strap, and the drawn array reads 9.1 ps at tt, 3.8 ps at ss and 9.0 ps at ff between the
far and near cell of row 5 (clean-clone CI run of commit 8bcd9d7). At ss the figure moves by up
to 2 ps from run to run (4.6 and 4.9 ps outside CI, 2.9 ps in the clean-clone run of 7c5beff),
with the extraction's node order and the step control, while tt and ff stay within 0.02 ps. With row 5's via in
strap column 3 dropped, the last group is fed through about 30 um of poly from strap column 2
and the figure reads 31.1 to 36.0 ps over the three corners, still inside the 50 ps that the plan
set for the far cell. A missing via in another strap column leaves its groups fed from both
sides, and a run of row 5's extracted wordline with its 32 access gates alone read less for each
of them.
So the 50 ps row stays as the budget, and an own row, wordline_strapped, holds the same figure at
20 ps, twice what a strapped row gives. The fault fails that row.

Resistive array in the macro
----------------------------

The macro bench at ss took 15.8 CPU minutes with the array extracted as capacitance only (and
11.1 minutes with the schematic array), and had not finished after 68 CPU minutes with the array
extracted with resistance, when it was stopped (``signoff sim`` with a scratch configuration
whose array had ``parasitics = "rc"``). The macro's benches therefore keep capacitance only, and
the wordline's resistance is judged on the array alone.

Shorter offset window
---------------------

Each offset sample runs 12 transients of one col_slice4. The first nanosecond of each was idle,
because the operating point is already the precharged state. PRE_B now rises at 0.1 ns, the
split at 0.4 ns and SAE at 1.4 ns, with the intervals between them unchanged, and each step runs
``tran 15p 3.3n`` instead of ``tran 10p 4.2n``. That takes 37 % of the Newton iterations of a
sample away. Over the 40-sample set every offset of the four slices came out the same at tt, and
at ss six of 160 moved by one bisection step (0.5 mV). Slice 0's sigma moved from 6.794 to 6.806
mV at ss and its mean from 0.913 to 0.888 mV. KLU or device bypass moved ss offsets by up to 2 mV,
because they change the state in which the output latch starts, and a 20 ps step moved four of
24 by 0.5 mV in the same direction, so neither was taken. At ss a split within 0.5 mV of the
offset still leaves Q moving at the end of the window, so the figures near the offset depend
on where the latch starts by about one bisection step.

With the array and the replica extracted in every bench and their own configurations added, the
clean-clone ``.ci/run`` of commit 8bcd9d7 took 178.9 CPU minutes (38 minutes on 8 cores), inside
the 200 that a 2-core machine allows. The array's configuration takes about 11 of them, its
wordline bench and its fault at three corners each.

Replica slower once drawn
-------------------------

The drawn replica column fires SAE later than its schematic did. In the column bench at tt WL to
SAE grew from 0.299 to 0.362 ns and the least split from 971 to 1069 mV (``signoff sim
signoff/sram16x16.toml column --corner tt``, schematic replica at commit a074f79 against the
extracted one at 74d9d8e). The drawn RBL carries 11.1 fF of wiring against the 8 fF that the
schematic assumed, and the detector, SAE driver and DONE lines carry their own. On its own row
the replica reads 0.389 ns from RWL to SAE at tt against 0.263 ns for the schematic without any
RBL wire, and 0.593 against 0.389 ns at ss. Every row keeps a wide margin (the split at SAE is
set by the DONE path, not by the replica's speed), so nothing was changed. The drawn array then
took more than that split back. Its wordlines are heavier than their estimate, so CLK to WL grew
by 24 to 50 ps in the macro bench while RWL and DONE stayed, which leaves each cell less time
before DONE closes its wordline (at ss, 0.604 ns to the wordline and 1268 mV of split with the
schematic array, 0.651 ns and 1007 mV with the drawn one).

The read energy by block at tt (``make energy-split``, worst read and mean of 32, in pJ) moved
as below. The first column is the read path's design (commit 1fcb8ab, slices extracted, the
array and replica as schematics with estimated wires). The second has the floorplan's lines
between blocks (commit a074f79), the third the array and replica extracted too (commit cca9a7a).
The worst read rose by 0.076 pJ in all, inside the 0.3 pJ that would have called for a search.

.. list-table::
   :header-rows: 1

   * - Block
     - Read path, worst / mean
     - Floorplan lines, worst / mean
     - Array and replica drawn, worst / mean
   * - Precharge and bitlines
     - 1.321 / 1.260
     - 1.348 / 1.287
     - 1.250 / 1.185
   * - Sequencer
     - 2.099 / 1.467
     - 2.133 / 1.483
     - 2.206 / 1.556
   * - Sense amplifiers
     - 1.806 / 1.609
     - 1.807 / 1.609
     - 1.809 / 1.619
   * - Replica
     - 1.183 / 1.184
     - 1.189 / 1.190
     - 1.220 / 1.220
   * - Q drivers
     - 0.407 / 0.210
     - 0.407 / 0.210
     - 0.408 / 0.203
   * - Write drivers
     - 0.071 / 0.002
     - 0.071 / 0.002
     - 0.071 / 0.002
   * - Total
     - 6.882 / 5.727
     - 6.951 / 5.775
     - 6.958 / 5.781

The sequencer's share grows by 0.07 pJ with the drawn wordlines, which now carry the poly, the
met2 strap and the 32 gates of a row as extracted, and the replica's by 0.03 pJ with its drawn
RBL. The bitlines give back 0.10 pJ.

Offset of a split still arriving
--------------------------------

The offset bench used to hold each bitline through 5 kohm from a source stepped 1.0 ns before
SAE, with SAE from a kit buffer, so the latch nodes had settled onto the bitlines before it
fired and the bench measured the latch alone. In the macro the split is still arriving while SAE
rises. In a read at ss (macro bench on the extracted slices of commit 2ff6e87, times from CLK)
SAE passes 10 % at 0.98 ns, before the addressed wordline starts to fall (90 % at 1.03 ns, 10 %
at 1.16 ns), and takes 0.67 ns from 10 to 90 %.
``sa_offset`` now reads the slice as the macro does (datasheet, "Offset and yield"). On the
extracted slices of commit 2ff6e87 it missed the specification's 12 mV at ss and sf (40-sample
set, ``signoff sim signoff/sram16x16.toml sa_offset --corner C`` in a copy of that commit with
the new bench):

.. list-table::
   :header-rows: 1

   * - Corner
     - Amplifier 0, sigma / mean (mV)
     - All 160 amplifiers, sigma / mean (mV)
   * - ss
     - 22.92 / 6.65
     - 20.43 / 0.12
   * - sf
     - 28.19 / 9.82
     - 25.05 / 1.01

The access devices were 0.42 um PMOS with their gates on SAE, into latch nodes of about 22 fF
(the 1 um2 latch devices). At ss the latch nodes lagged a falling bitline by about 0.15 ns, and
while SAE rose the access devices lost their drive before the footswitch pulled, so the latch
started from only part of the split at SAE.

We tried the changes below in scratch copies on the schematic at ss (16 samples, all 64
amplifiers, ``signoff sim ... sa_offset --corner ss --samples 16 --schematic``):

.. list-table::
   :header-rows: 1

   * - Change
     - Sigma (mV)
     - Note
   * - none
     - 22.2
     -
   * - access devices 1.68 um, gates on SAE
     - 10.9
     - 12.4 at sf
   * - access devices 3 um, gates on SAE
     - 8.8
     - RWL to SAE 0.502 ns against 0.389 ns on the replica's schematic row, from the SAE load
   * - SAE detector made a NOR of RBL and RWL, so SAE waits for the wordline to fall
     - 11.9
     - SAE 0.44 ns later
   * - the same with 1.68 um access devices
     - 9.3
     - with a three times stronger SAE driver RWL to SAE is still 0.726 ns on the schematic, past the replica's 0.7 ns row
   * - footswitch behind a local inverter, 1.68 um access devices
     - 12.1
     - the latch is cut off before the split has arrived
   * - access gates on a local inverter of SAE_B (ACCESS), 0.42 um
     - 8.3
     -
   * - the same, 1 um
     - 6.3
     - taken
   * - the same, 1.68 um
     - 5.8
     - 6.4 at sf
   * - the same, 3 um
     - 5.5
     -

The access gates now take ACCESS, a copy of SAE two inverters on, and the access devices are 1
um. The latch keeps following the bitlines through the wider devices while the footswitch
starts to pull, and a sharp edge then cuts it off, whatever the slope of SAE. The SAE inverter
grows to 0.84 um, so the SAE line keeps its 1.68 um of gate a column and neither RWL to SAE nor
the access time moves. Waiting for the wordline was not taken, because RWL to SAE then includes
the whole RWL pulse. On the schematic (commit e129e60, ``--schematic``, 40 samples) amplifier 0
reads 6.43, 5.62, 7.21, 6.13 and 5.67 mV at tt, ss, ff, sf and fs, and all 160 amplifiers 7.18,
6.25, 8.08, 6.88 and 6.32 mV, with means within 0.1 mV.

The slices were redrawn for the driver and the wider access devices, 0.58 um taller (16.25 x
42.245 um). ACCESS runs down each strip's centre line between OUT and OUTB. The extracted set
(``make yield-check`` at commit f4195ec, 40 samples) gives amplifier 0 a sigma of 8.34, 7.39,
9.24, 8.10 and 7.40 mV at tt, ss, ff, sf and fs, and all 160 amplifiers 7.25, 6.45, 7.92, 7.00
and 6.55 mV, within 4 % of the schematic set. Amplifier 0 reads about 30 % above its schematic
figure at every corner, because the extracted devices take other draws. The stretch row's 8 mV
is missed by amplifier 0 at tt, ff and sf.

The cure has a price. Until ACCESS cuts them off, the 1 um access devices let the latch draw on
both bitlines while the footswitch starts to pull. In a read at ss the high bitline falls by
about 0.15 V at SAE. The clean-clone runs of commit 8bcd9d7 (before) and 690734d (after) give:

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - Access time, ss (ns)
     - 1.966
     - 1.949
   * - Least split at SAE, fs (mV)
     - 679
     - 487
   * - Read energy, tt (pJ)
     - 6.96
     - 7.59
   * - Read energy, ff (pJ)
     - 8.94
     - 9.87
   * - RWL to SAE, ss (ns)
     - 0.593
     - 0.585
   * - Held-write current, ff (uA)
     - 0.93
     - 1.31
   * - CI (CPU minutes)
     - 178.9
     - 194.2

The tt read keeps 0.41 pJ under the specification's 8 pJ, and the least split stays above three
times 90 mV. By block (``make energy-split`` at tt, worst read) the sense amplifiers take 2.417
pJ against 1.809 pJ at commit cca9a7a and the precharge and bitlines 1.330 against 1.250 pJ,
while the other blocks moved by 0.05 pJ or less. The held-write current keeps 0.19 uA under its 1.5 uA row. That figure is not
precise to better than about 0.3 uA, because its window still holds floating nodes that drift.
Two runs of the same schematic at ff that differed only in the nodes they saved read 1.01 and
1.27 uA. The offset bench costs about 18 s a sample against 13 s for the static one, about 60
CPU minutes of CI. Four drawn slices on SAE in place of the capacitors took 29 s a sample to
expand the netlist alone, so the other three slices stay capacitors.
