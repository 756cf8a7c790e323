Design review
=============

The plan was reviewed twice before design work by reviewers who had no part in it. The first
review (R1 to R10) worked cases through with the kit's Liberty tables and single-device runs. The
second (S1 to S5) worked cases through the plan and the specification on paper, without
simulation. Each finding below gives the failing case, its severity, the fix and the test or run
that covers it. A finding is open until that test exists and passes.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With SAE low in a write, the access devices pass the write driver's 0 V onto OUT or
       OUTB, below a NAND SR latch's trip point at tt, ff and fs, so Q takes the written data.
     - high
     - The SR latch takes set and reset only while SAE is high.
     - ``macro`` bench: a read counts in words_ok only if Q holds through the following write.
   * - R2
     - The access budget used typical numbers. Flop-based input capture and decode left about
       0.4 ns against 4.5 ns at ss.
     - high
     - Input latches transparent while CLK is low, predecode in the low phase, one gate from CLK
       to each wordline.
     - ``macro`` bench, t_access_ns at every corner: 1.59 ns at ss, the worst.
   * - R3
     - The kit's sf and fs corners were read the wrong way round.
     - high
     - sf (slow PMOS) is the read-margin corner, fs (fast PMOS, slow NMOS) the write and early
       replica corner. The SNM row runs at -40 and 85 C at every corner.
     - ``snm`` at both temperatures, ``write_margin`` at fs.
   * - R4
     - Three whole-macro runs per corner would cost 1.5 to 2 CPU hours.
     - medium
     - One ``macro`` deck prints all four figures, with saved nodes cut to those the post
       script reads.
     - Run times in the design notes: 927 s at tt and 904 s at ss on one core.
   * - R5
     - Replica cells had no defined state after power-up, so DONE could never rise.
     - high
     - The active replica cells have their RBL-side node tied to VSS, the others have their
       gates on VSS.
     - ``powerup`` bench, row powerup_read_ends.
   * - R6
     - Bisecting until the first of four slices flips measures the largest of four offsets and
       reads sigma low.
     - high
     - Each slice has its own split source and bisection in the same run.
     - ``sa_offset`` bench, offset_mv to offset3_mv.
   * - R7
     - Unreset data latches left DW unknown after reset.
     - medium
     - Reset sets every sequencer output, DW included.
     - Reset test of the sequencer (ctrl_sim, not built yet, listed as pending).
   * - R8
     - No bench ran back-to-back accesses, and restarting precharge on DONE raced SAE.
     - medium
     - Precharge returns at the falling clock edge for reads and writes.
     - ``macro`` bench (read after read, read after write).
   * - R9
     - The model covered a quarter of the access path.
     - medium
     - Access time is t_clk_wl + t_wl_sae + t_sa + t_q in the model.
     - model_agreement (model not built yet, listed as pending).
   * - R10
     - The latch's threshold mismatch is about three times what the offset budget assumed.
     - high
     - Latch pairs at L = 0.5 um and about 1 um2 a device, resolve time budgeted at 0.5 ns.
     - ``sa_offset`` over 40 samples, row offset_sigma.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A bisection that steps by ``alterparam`` and ``reset`` can redraw the mismatch at every
       step, so each step tests another amplifier and sigma reads low.
     - high
     - The split is changed with ``alter`` on each slice's source, with no reset, so one
       mismatch draw holds for the whole search.
     - ``sa_offset``: a repeated search of one sample gives the same offset.
   * - S2
     - Checkerboard reads in address order pass with aliased rows (WL0 with WL2, A[3:1]
       ignored) and hide a late-closing wordline.
     - high
     - After the first write pass the bench reads even words then odd, writing each word's
       inverse straight after its read and holding D through the next read, then reads all
       words in order.
     - ``macro`` bench pattern, ``tests/test_macro.py``.
   * - S3
     - The D latches open at the falling edge while WL and WEN are still falling, so opposite
       data can reach the open cell.
     - high
     - The D latches open only after WEN has fallen (their enable is the inverse of CLK or WEN).
     - ``macro`` bench writes at every corner, ``ctrl_sim`` (DW moves only in the low phase
       ahead of a write) and the ``setup`` bench (DW0 and DW15 hold while WEN is high). A timing
       check of DW against WL and WEN on the routed netlist is not built (listed as pending).
   * - S4
     - No run counts wrong reads at a reduced split, so a halved offset would pass unseen.
     - medium
     - ``sa_offset`` also reads each slice near 10 mV of both signs (about 1.5 sigma), and the
       yield code compares the wrong reads with its prediction from each read's split at SAE
       within binomial bounds.
     - ``make yield-check`` at commit f4195ec: 40 samples at tt, 24.6 wrong reads predicted of
       320, 25 observed, bounds 12 to 40.
   * - S5
     - With CLK held high in a write, the floating replica bitline leaks down and fires SAE,
       and Q takes the written data.
     - high
     - The replica has its own precharge control (RPRE_B), off only in the high phase of a
       read.
     - ``long_write`` bench at ff, 85 C with CLK high for 10 us: SAE peaks at 0.7 mV and Q
       holds (rows long_write_sae and long_write_q).

Third review
------------

The third review read the updated plan and the first cut's netlists, benches and RTL. It ran
``sa_offset`` without mismatch on a modified schematic, OpenSTA on the synthesised sequencer at
ss_n40C_1v60 with a 5 % derate, an Icarus reset check, and an energy split of the first cut by
block.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - A latch quad drawn as one A B B A diffusion gives OUT both end drains, about 1 fF more
       than OUTB, and a systematic offset of 15 to 18 mV that the sigma row cannot see.
     - high
     - The quad must be drawn in two rows with TAIL in the middle of each, with the outputs
       routed as mirror images. The macro configuration bounds the mean offset of the 40-sample set.
     - Row offset_mean (extracted, worst -1.23 mV at ss) and row offset_systematic in
       ``signoff/col_slice4.toml`` (2.25 mV at ss), with the asymmetric_latch_wire fault.
   * - R12
     - The 1.3 ns setup fails at ss, and no timing check covers the wordline, RWL and replica
       precharge gates.
     - high
     - Gating checks on every clock gate in the SDC, and a setup time that the sequencer meets
       at ss, shown by a transistor bench.
     - ``ctrl_flow``: 21 gate pins, 0 unconstrained, setup slack 0.324 ns, hold 0.094 ns.
       The datasheet's setup is 2.5 ns and its hold 1.0 ns, held by the ``setup`` bench at every
       corner (rows setup_glitch, setup_wordline_late, setup_accesses).
   * - R13
     - CI grows to about 41 minutes with every planned part.
     - medium
     - The offset bisection takes 8 steps (0.5 mV resolution), and the circuit faults aim at
       short benches.
     - One offset run at tt took 13.9 s against 18 s before (``signoff sim`` without
       mismatch). The clean-clone ``.ci/run`` of commit ca3397f took 34 minutes on
       8 cores.
   * - R14
     - With SAE low in a write, OUT or OUTB sits near 0.8 V and the skewed sensing inverter
       conducts, about 8 uA a column at tt.
     - medium
     - The sensing inverters take their supply through a PMOS header that opens only while SAE
       is high.
     - ``write_current`` bench, row write_current (1.5 uA at most for a slice, every corner),
       with row write_current_held showing that the write took place.
   * - R15
     - The data latches follow D in the low phase of every cycle that is not a write, which
       costs about 0.5 pJ in reads.
     - low
     - Open the data latches only for a write.
     - ``ctrl_sim`` checks that DW moves only ahead of a write. Macro bench at tt on the
       extracted slices: worst read 7.098 to 6.962 pJ, mean read 5.884 to 5.679 pJ.

Fourth review
-------------

The fourth review read the project at commit 41809a5 with the plan for the whole macro drawn. It
ran the macro and column benches on the extracted slices, a DC sweep of a precharge PMOS at fs
and 85 C, OpenSTA on the synthesised sequencer at the kit's slow and fast libraries without wire
parasitics, and moved the col_slice4 GDS by one pitch in a scratch folder. R17, R19, R20, R23
and R25 concern the array and replica drawn, and R18 the placed sequencer, which stays open until
the sequencer is placed.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - On the extracted slices the selected wordline reaches 20 % of VDD while PRE_B is still
       below VDD - 0.45 V, where the precharge and equaliser PMOS conduct, by 58 to 340 ps.
     - high
     - Precharge released before any wordline, RWL or WEN opens, at every corner.
     - Row precharge_lead in ``signoff/sram16x16.toml`` (macro bench, extracted slices, every
       corner, over WL, RWL and WEN): least lead 52 ps at ff, -345 ps before at sf.
   * - R17
     - col_slice4 abutted at its 16.25 um pitch shorts its VDD strap to the next slice's VSS
       strap.
     - high
     - A 16.4 um group pitch, or one strap moved 0.14 um inward and signed off again.
     - The array's groups and the floorplan's slices sit at 16.4 um, and col_slice4 is not
       redrawn. Each strap column carries VDD and VSS on met1 where col_slice4's straps arrive.
       DRC of the slices placed side by side comes with the top level.
   * - R18
     - The flow synthesises the sequencer again, and its netlist differs from the simulated one
       in four cells.
     - high
     - One synthesis, with the sequencer's SPICE written from the flow's final netlist.
     - Open: the placed sequencer.
   * - R19
     - A capacitance-only extraction puts all 32 gates of a wordline on one node, so a missing
       strap via passes every row.
     - medium
     - The array's own configuration extracts with resistance, with a wordline delay row and a
       fault that drops one strap via.
     - ``signoff/array16x16.toml``, extracted with resistance: row wordline_delay (50 ps) and the
       own row wordline_strapped (20 ps), 9.1 ps at tt, 3.8 ps at ss, 9.0 ps at ff. The fault
       ``wordline_strap_via`` reads 31.1 to 36.0 ps and fails wordline_strapped at every corner. The macro's
       benches keep capacitance only, because the resistive macro run at ss had not finished
       after 60 CPU minutes, against 15.8 with capacitance only.
   * - R20
     - Unlisting the bitcell breaks the snm, write_margin, column, long_write and model benches.
     - medium
     - The bitcell stays listed, and gets a layout key only where every bench still finds
       ``bitcell_half``.
     - The bitcell stays listed as a schematic. The array's extraction is flat and holds no
       ``bitcell_half``, so snm, write_margin, column and long_write run on the schematic cell,
       and the datasheet says which rows rest on it.
   * - R21
     - Every read swings a bitline of every column the whole supply, and only the path from RBL
       through DONE to the wordline gates moves that energy.
     - high
     - The energy work aims at the RBL, DONE and wordline gate path and the sequencer's clock,
       keeping the split at SAE at least 270 mV at every corner and with mismatch.
     - ``make energy-split`` (read energy by block at tt) and the design notes, "Bitlines swung the
       whole supply". Rows bitline_split and column_split hold the split at every corner (least
       668 mV, column at fs), and the 40-sample column set at fs and the six crossings were run
       once outside CI (least 503 and 855 mV).
   * - R22
     - At a 5 ns period the predecode reaches the row gate 0.32 ns late at ss, and the old
       wordline opens for about 0.3 ns.
     - high
     - The sequencer fits 5 ns at ss first, and the cycle time changes only where the flow, the
       setup bench and the macro bench all pass at that period.
     - ``ctrl_flow`` at a 5 ns period (setup slack 0.041 ns, hold 0.124 ns), the ``setup`` bench
       and the ``macro`` bench at 5 ns at every corner in CI. The datasheet's cycle time is 5 ns.
   * - R23
     - The model bench includes the typed-out array by path, so its reference would simulate an
       unloaded array once the array is drawn.
     - medium
     - array16x16 and replica_sae join the model bench's cell list, and its deck is shown to
       simulate their extractions.
     - The model bench's cell list holds array16x16 and replica_sae, the deck no longer includes
       the typed-out array, and every run prints the definition it simulates (``netlist:
       array16x16 as 'array16x16, extracted by Magic'``). Row model_agreement at every corner.
   * - R24
     - WEN opens with the wordline, so a lead taken over the wordlines alone leaves the write
       driver fighting precharge, and later clock gates eat hold margin.
     - medium
     - The precharge lead is taken over WL, RWL and WEN, and every clock gate keeps its flow check with
       positive hold slack at the fast library.
     - Row precharge_lead takes the precharge lead over WL, RWL and WEN. ``ctrl_flow``: 0 unconstrained
       gate pins, least gating hold slack 0.124 ns at the fast library (precharge_gate/B1).
   * - R25
     - A shared layout module can move the asymmetric latch wire patch onto the VSS strap.
     - medium
     - col_slice4's GDS must come out unchanged after the move, and both of its patches must
       still move their rows.
     - ``layout/drawing.py`` holds the layers, contacts and devices, and col_slice4 draws
       through a canvas with its own origin and stretch. Its GDS was compared shape by shape
       before and after the move (2,027 polygons and every label alike), and the asymmetric
       latch wire of the patch still lands at x = 7.255 to 7.62 um in slice 2. Both patches
       are applied by ``signoff run`` in CI, which must catch each.

Found in the work
-----------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - Read as the macro reads it, the offset sigma was 22.9 mV at ss and 28.2 mV at sf.
     - high
     - Access gates on a local driver after SAE, access devices 1 um.
     - ``sa_offset``, row offset_sigma.
