sram16x16 datasheet
===================

sram16x16 is a 16-word by 16-bit synchronous single-port SRAM macro on SKY130 for the L0
scratchpad of a small processor core. It runs from one supply of 1.62 to 1.98 V between -40 and
85 C on the 1.8 V devices. The 6T bitcells are read through footswitched, PMOS-accessed
voltage-latched sense amplifiers (FSPA-VLSA), fired by a replica column that also ends the
wordline pulse. A sequencer synthesised to sky130_fd_sc_hd latches the inputs, predecodes the row
and times precharge, wordline and write.

Unless a figure says otherwise, it is of the clean-clone ``.ci/run`` of commit 690734d
(``signoff run`` on every configuration). col_slice4, array16x16 and replica_sae are simulated
from their Magic extractions (capacitance only in the macro's benches; the array's own row takes
its wire resistance too) and the sequencer from its synthesised netlist on the kit's cell
transistors. The bitcell itself stays a schematic, because its extraction inside the array holds
no half cell that the SNM bench could open. The rows that rest on the schematic cell and on
estimated bitline loads are the read SNM, the bitcell write (``write_margin``), the long write,
the column bench (split and reads, and the model's column parameters), and the noise and
held-write benches of col_slice4, whose bitlines are 20 fF capacitors. The offset bench's
bitlines are capacitors of the drawn array's wire and access drains (12.6 fF). Figures marked "model"
come from the real-number model, and figures marked "flow" from the stock OpenROAD flow on the
sequencer.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK
     - in
     - a rising edge starts an access
   * - RST_N
     - in
     - low: every sequencer output idle (WL, RWL and WEN low, DW 0, precharge on)
   * - EN
     - in
     - access in this cycle; otherwise the macro idles and Q holds
   * - WE
     - in
     - 1 write, 0 read
   * - A[3:0]
     - in
     - word address
   * - D[15:0]
     - in
     - write data
   * - Q[15:0]
     - out
     - read data; changes only in a read, holds across writes and idle cycles, unknown until the
       first read
   * - VDD, VSS
     - supply
     - n-wells on VDD, substrate on VSS

Operation
---------

A, WE, EN and D pass through latches that are transparent while CLK is low and close at its
rising edge. In a read, precharge releases (PRE_B above VDD - 0.45 V) before any line opens, then
the replica wordline and the addressed wordline rise,
and the replica column fires SAE once its bitline has fallen past the detector's trip point.
A separate detector on the replica bitline raises DONE, which ends the wordlines at about 1.2 V of
bitline swing. SAE latches all sixteen sense amplifiers and sets the output SR latches, which
drive Q until the next read. Precharge returns after the falling edge of CLK. In a
write the wordline and WEN rise after precharge is off, and the write drivers pull one bitline of each column
low from the latched data. The data latches open only in the low phase ahead of a write, so DW
and the write drivers stay still in reads and idle cycles.

.. image:: img/read_ss.png
   :width: 480

A read at ss (word 1, cycle 50 of the macro bench of the CI run above): PRE_B rises 0.32 ns after
CLK, RWL at 0.62 ns and the wordline at 0.65 ns. DONE (0.79 ns) ends the wordline at 1.10 ns, SAE
rises at 1.21 ns with a least split of 0.85 V, and the last Q settles at 1.95 ns. The plot is made by ``python3 -m
gulf_sense.plots read FOLDER doc/img/read_ss.png --cycle 50`` on that run's macro folder.

Timing
------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Source
   * - Setup of A, WE, EN and D before CLK rises
     - 2.5 ns
     - flow at a 5 ns period: 0.284 ns of slack at the slow library, 0.041 ns at the fast one;
       transistors: ``setup`` bench at every corner
   * - Hold of A, WE, EN and D after CLK rises
     - 1.0 ns
     - flow: 0.474 ns of slack at the slow library, 0.124 ns at the fast one; transistors: ``setup`` bench
   * - Access time, CLK to the last Q
     - 1.97 ns worst (ss), 1.21 ns at tt
     - extracted
   * - Cycle time, CLK high and low
     - 5 ns, 2.5 ns each
     - the clock of the macro bench at every corner
   * - Output load of the benches
     - sky130_fd_sc_hd__dfxtp_1 D pin and 10 fF a Q
     -

The cycle time is the one at which the whole macro, the setup bench and the sequencer's flow run
in CI, and each passes there (the benches at every corner). In the macro bench the inputs change 1.5 ns after
each rising edge, 1.0 ns ahead of the setup time. Precharge is off (PRE_B above VDD - 0.45 V)
before any wordline, RWL or WEN reaches 20 % of VDD, by 61 ps at ff and 96 to 163 ps at the other
corners (row precharge_lead).

The setup bench drives the synthesised sequencer with a real replica column and the macro's
wordline loads, moves the inputs 2.5 ns before each edge and 1.0 ns after it, and checks every
unselected wordline, RWL and WEN (worst 0.46 % of VDD at fs, limit 10 %) and the delay of the
selected wordline against a settled read (within 4.1 ps, limit 25 ps), at a 5 ns period.

Specification
-------------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Corner
     - Source
   * - Read access time, CLK to the last Q
     - 4.5 ns or less (stretch 3.0 ns)
     - 1.949 ns
     - ss
     - extracted
   * - Bitline split at SAE, least column
     - 90 mV or more
     - 487 mV
     - fs
     - extracted
   * - Sense-amplifier offset sigma, 40 samples, no trim
     - 12 mV or less (stretch 8 mV)
     - 9.24 mV (stretch missed)
     - ff
     - extracted col_slice4, read as in the macro
   * - Bitcell read static noise margin, no mismatch, -40 and 85 C
     - 120 mV or more
     - 311 mV
     - sf, 85 C
     - schematic bitcell
   * - Checkerboard and inverse patterns, words right with Q held
     - 32 of 32 at every corner
     - 32
     - every corner
     - extracted
   * - Read energy per word, tt, 1.8 V, 27 C
     - 8 pJ or less
     - 7.59 pJ
     - tt
     - extracted
   * - Model access time against transistors
     - 15 % or less
     - 3.79 %
     - fs
     - model against extracted
   * - Sequencer bench failures and unknown outputs after reset
     - 0
     - 0 (12,000 accesses)
     - logic
     - Icarus, RTL on the kit's functional cell models
   * - Sequencer setup slack at a 5 ns period, slow and fast libraries, 5 % derate
     - 0 ns or more
     - 0.041 ns
     - fast
     - flow
   * - Sequencer hold slack
     - 0 ns or more
     - 0.124 ns
     - fast
     - flow
   * - Sequencer routing violations
     - 0
     - 0
     -
     - flow

The project's own rows (the table of ``signoff run``) add the precharge lead (61 ps at ff, at
least 0 ps), the offset mean (worst 0.75 mV at ff, within 5 mV), the largest systematic offset of
the four drawn slices on the static bench (0.75 mV at ff, within 3 mV), the bitcell write through the write driver
(0.470 ns from WL to flip at sf, -40 C, within 1 ns), the slice's current in a held write (1.31 uA
at ff, within 1.5 uA), the power-up read,
the write with CLK held high for 10 us, the column bench, the setup bench, the latch noise and
the count of unconstrained clock-gate pins in the flow (0). The drawn array and replica add the
far cell's wordline delay (9.1 ps at tt, within 50 ps and 20 ps) and RWL to SAE (0.585 ns at ss,
within 0.7 ns) in their own configurations. Every row is met. Of the stretch rows the access
time is met and the offset sigma is missed at tt, ff and sf.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - Supply, temperature
     - 1.80 V, 27 C
     - 1.62 V, -40 C
     - 1.98 V, 85 C
     - 1.62 V, -40 C
     - 1.62 V, 85 C
   * - Access time (ns)
     - 1.215
     - 1.949
     - 0.923
     - 1.699
     - 1.499
   * - CLK to WL, WL to SAE, SAE to Q of the slowest read (ns)
     - 0.405, 0.365, 0.445
     - 0.655, 0.554, 0.740
     - 0.319, 0.291, 0.313
     - 0.556, 0.496, 0.647
     - 0.517, 0.422, 0.560
   * - Precharge lead (ps)
     - 95.6
     - 163.1
     - 61.0
     - 107.5
     - 132.9
   * - Model access time (ns)
     - 1.182
     - 1.918
     - 0.904
     - 1.686
     - 1.440
   * - Least split at SAE, macro (mV)
     - 694
     - 779
     - 711
     - 1027
     - 487
   * - Least split at SAE, column (mV)
     - 758
     - 877
     - 753
     - 1141
     - 522
   * - Offset sigma, amplifier 0, 40 samples (mV)
     - 8.34
     - 7.39
     - 9.24
     - 8.10
     - 7.40
   * - Offset mean, amplifier 0, 40 samples (mV)
     - 0.25
     - 0.01
     - 0.75
     - 0.35
     - -0.20
   * - Read energy, worst read (pJ)
     - 7.59
     - 5.91
     - 9.87
     - 6.00
     - 6.30
   * - Write energy, worst write (pJ)
     - 5.01
     - 3.75
     - 6.79
     - 3.85
     - 4.17
   * - Standby current (uA)
     - 0.027
     - 0.004
     - 4.98
     - 0.004
     - 2.13
   * - Words right
     - 32
     - 32
     - 32
     - 32
     - 32

Read and write energy are the charge drawn from the macro's own supply over one 5 ns cycle
times VDD, worst of the 32 reads and 32 writes of the macro bench, from ``python3 -m
gulf_sense.macro post`` on the macro folders of the run above. The read energy row of the
specification holds at tt only; at ff (1.98 V, 85 C) a read draws 9.87 pJ. The standby current
is taken by the ``leakage`` bench (``signoff sim signoff/sram16x16.toml leakage --corner
tt,ss,ff,sf,fs`` at commit 690734d with the documents of this revision, the same circuits): the
macro after reset with CLK, EN and every input low, averaged from 40 to 60 ns. At ff it rose from
3.67 uA (commit 8bcd9d7) to 4.98 uA with the access drivers and the wider SAE inverters.

The read energy by block at tt comes from ``make energy-split`` (run on commit 690734d with the
documents of this revision), which runs a scratch copy of the macro bench with one supply a block
on the blocks as the leakage bench simulates them, here all three extracted:

.. list-table::
   :header-rows: 1

   * - Block
     - Mean of 32 reads (pJ)
     - Worst read (pJ)
   * - Precharge and bitlines
     - 1.260
     - 1.330
   * - Sequencer
     - 1.553
     - 2.199
   * - Sense amplifiers
     - 2.219
     - 2.417
   * - Replica
     - 1.176
     - 1.175
   * - Q drivers
     - 0.217
     - 0.409
   * - Write drivers
     - 0.002
     - 0.071
   * - Total
     - 6.421
     - 7.589

The worst read flips all 16 outputs and is followed by a write of the other data, whose data
lines flip in the read's low phase (about 0.7 pJ of the sequencer and write drivers). The scratch
copy's total equals the macro bench's 7.588 pJ at tt within 0.001 pJ. The sense amplifiers'
worst read takes 0.61 pJ more than before their access driver (1.809 pJ at commit cca9a7a),
and the bitlines 0.08 pJ more.

Offset and yield
----------------

.. image:: img/offset_tt.png
   :width: 420

The sense-amplifier offset is intrinsic, with no trim. It is the bitline split at SAE's 50 %
rise at which Q flips, with the split developed as in a read. The ``sa_offset`` bench reads one
extracted col_slice4 as the macro drives it. The sequencer's own cells (clkbuf_8, inv_6, two
and3_4, o21ai_4 with inv_16, and2_2) make PRE_B, RPRE_B, RWL and the selected wordline from a
buffered clock, the extracted replica_sae fires SAE and DONE, and the macro's lines between
blocks load them. The other three slices load SAE and PRE_B as 165 fF and 75 fF, which at ss
puts the 10, 50 and 90 % points of SAE and PRE_B within 20 ps of a run with all four slices
drawn. Each bitline carries 12.6 fF, the
drawn array's wire (9.2 fF) and the drains of its 16 access devices. The selected cell is an
access device on the wordline in series with a resistor, so its current flows only while the
wordline is open and DONE ends it. For each amplifier the search sets that resistor: two reads
at 3 uS of either sign (43 to 72 mV at SAE), eight bisection steps, and two reads near +10 and
-10 mV. The offset is the midpoint of the two measured splits that bracket the flip of Q, and
every step starts from the precharged operating point.

Over the 40-sample set (``make yield-check`` at commit f4195ec, record in
``doc/yield_check.txt``, extracted slices) amplifier 0, which the rows judge, reads:

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss
     - ff
     - sf
     - fs
   * - Offset sigma, amplifier 0 (mV)
     - 8.34
     - 7.39
     - 9.24
     - 8.10
     - 7.40
   * - Offset mean, amplifier 0 (mV)
     - 0.25
     - 0.01
     - 0.75
     - 0.35
     - -0.20
   * - Offset sigma, all 160 amplifiers (mV)
     - 7.25
     - 6.45
     - 7.92
     - 7.00
     - 6.55
   * - Offset mean, all 160 amplifiers (mV)
     - 1.19
     - 1.11
     - 1.15
     - 1.11
     - 1.15

The specification's 12 mV is met at every corner, worst 9.24 mV at ff. The stretch row (8 mV)
is missed at tt, ff and sf by amplifier 0, while the sigma over all 160 amplifiers stays under
8 mV at every corner. A bit reads wrong with probability Phi(-(split - |mean|) / sigma). With
the worst sigma of all amplifiers (7.92 mV) and mean (1.19 mV), a bit at the specification's
90 mV lies 11.2 sigma from failing, and the word yield, the sixteenth power of the bit yield, is
1 - 3e-28 or better. At the reduced split of about 10 mV (the two check reads, 7.4 to 14.8 mV
as measured at SAE) the 320 reads of each corner fail 21 to 28 times against 16.8 to 31.0
predicted from each read's own split, inside the 99.7 % binomial bounds at every corner.

The offset bench's search differs from a read of the macro in one way that matters near the flip.
Its SR latch starts each step from the operating point, where it can sit between its states, so a
split within a fraction of a millivolt of the offset can leave Q undecided at the end of the
window, and the step then counts the way Q leans.

``make yield-record`` runs a million random word reads of the model at each corner with the
offsets above (record in ``doc/yield_record.txt``, commit bb96971). No read failed at the
measured split (the column bench's least split at SAE, 522 to 1141 mV). At three sigma (19 to
24 mV) the wrong bits and words lie inside their 99.7 % binomial bounds at every corner.
The histogram above is made by ``python3 -m gulf_sense.plots histogram`` on the tt folders of
the yield check of commit f4195ec.

The latch's input-referred noise is an estimate from two ``.noise`` analyses of one sense
amplifier on the extracted slice (``sa_noise`` bench): the kT/C noise held on OUT and OUTB when
the access devices turn off, plus the noise that arrives during regeneration from the metastable
point. It is 0.79 to 1.12 mV (worst ff). ngspice has no periodic noise analysis and its devices
are silent in transient, so no noise is in the other figures.

Bitcell
-------

.. image:: img/butterfly_sf_85c.png
   :width: 360

The read butterfly of the bitcell with both bitlines at VDD and the wordline on, at sf and 85 C,
the worst of the ten corner and temperature pairs (311 mV; 449 mV at best). It is made by
``python3 -m gulf_sense.plots butterfly`` on the ``snm`` bench's raw file (``signoff sim
signoff/sram16x16.toml snm --corner sf``, commit ca3397f; the bitcell is unchanged since).

Area
----

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um2)
     - Source
   * - col_slice4, four of them
     - 2,746 (686.48 each, 16.25 x 42.245 um, at a 16.4 um pitch)
     - drawn, signoff's ``col_slice4.area_um2``
   * - array16x16, 16 x 16 cells of 3.5 x 2.3 um and four strap columns
     - 2,418.9 (65.73 x 36.8 um, with 0.13 um of nsdm past the last column)
     - drawn, signoff's ``array16x16.area_um2``
   * - replica_sae, 16 replica cells with its detectors and drivers
     - 318.87 (6.03 x 52.88 um, with 0.13 um of nsdm past the cells)
     - drawn, signoff's ``replica_sae.area_um2``
   * - Sequencer
     - 2,797 (die, 52.89 um square; 815 of cells)
     - flow, 33 % utilisation
   * - Macro
     - about 8,560 (108.3 x 79.0 um)
     - floorplan: the sequencer's die at the macro's height, then the array above the slices and
       the replica column on the right

The macro's height is the array above the slices (36.8 + 42.245 um). Its width is the sequencer
at that height (2,797 um2 over 79.0 um, 35.4 um), the four slices at 16.4 um with the last
slice's straps (66.9 um) and the replica column (6.03 um). The top level is not drawn yet.

.. image:: img/col_slice4.png
   :width: 200

The four slices of col_slice4 are drawn by ``layout/col_slice4.py`` at a 3.5 um column pitch and
pass DRC (KLayout and Magic), LVS (196 devices, 21 ports) and extraction (160.5 fF of wiring).
Without mismatch the largest offset of the four extracted slices on the static bench
(``sa_latch``, split held on the bitlines and SAE from a kit buffer) is 0.75 mV at ff.

.. image:: img/array16x16.png
   :width: 560

The array is drawn by ``layout/array16x16.py`` from the 6T cell of ``layout/bitcell.py`` (3.5 x
2.3 um, rows mirrored so that neighbours share their bitline contacts and VDD edge). Each group
of four columns has a 2.4 um strap column on its left with the substrate and n-well taps, VDD and
VSS on met1 where the slices' straps arrive, and a via from each met2 wordline down to its poly.
The poly wordline runs on through every strap column. The array passes DRC, LVS (256 cells,
2,048 drawn transistors) and a resistive extraction in ``signoff/array16x16.toml``. The far
cell of a row sees its wordline 9.1 ps after the near one at tt, 3.3 ps at ss and 9.0 ps at ff
(clean-clone run of commit 043bd76; rows wordline_delay, at most 50 ps, and wordline_strapped,
at most 20 ps).

.. image:: img/replica_sae.png
   :width: 110

The replica column (``layout/replica_sae.py``) repeats the array's cell in the array's row pitch,
with the BL-side node tied to VSS, the BLB track on VDD, rows 0 to 7 on RWL and rows 8 to 15 on
VSS, beside a tap column. The dummy drains, the replica precharge, the SAE detector and driver
and the DONE detector sit below it. It passes DRC, LVS and extraction in
``signoff/replica_sae.toml``, where RWL to SAE with four drawn slices on SAE takes 0.383 ns at
tt, 0.585 ns at ss and 0.305 ns at ff (row rwl_to_sae, at most 0.7 ns). The enclosure of
diffusion and taps by their implant (nsd.5a and psd.5a, 0.125 um), which neither of signoff's DRC
decks reports, is checked on the GDS of all three blocks by ``tests/test_implants.py``. The
pictures are made by ``$PYTHON_EXE layout/plot.py GDS PNG WIDTH HEIGHT``.

Model
-----

``model/sram16x16_rn.sv`` is a real-number model of the macro for Icarus Verilog. It runs the RTL
sequencer on the kit's functional cell models around equations for the array, the replica column
and the sense amplifiers:

    t_access = t_clk_rwl + C_RBL (VDD - V_trip) / (k I_cell) + t_driver + tau ln(dV_out / |dV - V_os|) + t_q

with the split dV = I_cell t / C_BL from the wordline's rise, the latch term zero once
|dV - V_os| exceeds dV_out, and a Gaussian offset V_os for each amplifier from a fixed seed. The
model bench measures every parameter on its own block at the corner (the sequencer netlist with
the wordline loads, the column bench, a DC sweep of the replica detector, the extracted slice at
four splits) and compares the model with a transistor run of the whole macro, which simulates the
extracted array, replica and slices. The model is 24 to 65 ps early at every corner, within
4.34 %.

Planted faults
--------------

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - bitcell_ratio_swapped
     - pull-down and access widths of the bitcell swapped
     - read_snm (62 mV at ff, 85 C)
   * - write_stack_minimum
     - write driver stacks at 0.42 um in the schematic and the layout
     - write_flip (the cell never flips at the slow-NMOS corners)
   * - asymmetric_latch_wire
     - about 0.8 fF more on OUT of one drawn slice
     - offset_systematic in ``signoff/col_slice4.toml`` (4.75 to 8.25 mV)
   * - wordline_ignores_done
     - the wordline gates take a constant 1 in place of the inverted DONE
     - ctrl_bench_failures (12,050 failed checks)
   * - wordline_strap_via
     - row 5's via from the met2 wordline to its poly missing in strap column 3
     - wordline_strapped in ``signoff/array16x16.toml`` (31.1 to 36.0 ps)

Each is a patch under ``tests/faults/`` that ``signoff run`` applies to a copy of the project.
The bitcell fault moves the model's inputs (bitline capacitance +12 %, CLK to wordline +6.7 %,
split -7.9 % at tt) but not the access time, because the replica times the read with its own
cells.
