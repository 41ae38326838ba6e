.. ---------------------------------------------------------------------------
.. design_review.rst  failing cases found in review of the plan
.. ---------------------------------------------------------------------------

=============================
atalis-sram design review
=============================

1. Findings
===========

The plan was reviewed before design work by reading and hand arithmetic, with
one operating-point deck for off currents at ff, 1.32 V and 85 C. A second
reading of the plan and the specification added cases R11 to R14. Each row
gives the failing case, its severity, the fix, and the run or test that covers
it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ff_hot a minimum-length precharge PMOS leaks more into a floating
       bitline than the cells sink, so the cells see full bitlines and leak
       about 1.2 nA each. A short transient or the array current alone would
       read about half that.
     - serious
     - Static precharge holds every bitline at vdd. The array source is raised
       in standby by the footer's clamp. Leakage is the whole macro's idle
       current at its vdd pin over 256, from a settled operating point.
     - ``leakage`` bench (leakage_per_bit row, ff_hot); ``standby`` bench
       (avss and hold SNM at every corner).
   * - R2
     - A replica detector that resets the control by level holds it idle at
       the next edge; one that resets by edge never clears a control that
       powers up active with a low replica bitline.
     - fatal
     - The clear is the delayed detector ANDed with the active state, and the
       replica bitline is precharged with the others.
     - ``powerup`` bench (startup row): idle, active and sense starts, every
       bitline at 0 V, codes 0 and 7.
   * - R3
     - Seevinck eq. (2) has no value at 1.08 V with the kit's threshold, since
       the radicand of k in eq. (B11) is negative below about 2.6 VT, and k
       was treated as a fitted value.
     - serious
     - k is computed from eq. (B11). VT is fitted as the square-law saturation
       threshold at the cell's bias. The tabulation fails loudly where the
       radicand is not positive and lists write trip beside SNM.
     - ``tests/test_sizing.py``; ``snm`` and ``snm_supply`` benches at 1.08 V.
   * - R4
     - With trim steps of 15 percent, the first passing code plus a guard step
       gives 69 to 78 mV of split, never the planned 100 mV.
     - serious
     - A read fails in the model below 90 mV. Trim steps are about 30 percent
       of the replica's base load.
     - ``macro`` bench (bitline_split row at code 1, the chosen code and
       every slower code; model_split_error_mv against the model).
   * - R5
     - When code 7 passes first, the guard code does not fit in trim[2:0] and
       wraps to the fastest code.
     - serious
     - The trim script exits with an error when no code passes or code 7
       passes first.
     - ``tests/test_trim.py`` (no code passes, code 7 passes first, garbled
       and missing output); ``model`` bench (model_march row).
   * - R6
     - One parameter set cannot serve both the trim at 1.08 V and the
       agreement check at the corner's own supply.
     - serious
     - The model's parameter file is keyed by corner and supply.
     - ``macro`` bench (model_agreement row, the model characterized at the
       corner's own supply); ``model`` bench at 1.08 V.
   * - R7
     - A read that never fires leaves the previous data on q, and a failed
       measurement keeps its old value, so readback and split can pass.
     - serious
     - Every q bit toggles on every read, each read must show exactly one
       sense-enable pulse, and the bench fails when a figure is missing.
     - ``macro`` bench; ``tests/test_macro.py`` (result reader on missing and
       garbled values).
   * - R8
     - Five whole-macro transients and repeated characterization exceed two
       CPU hours.
     - serious
     - Characterization uses block netlists. The macro bench starts from an
       operating point, uses KLU and reports its steps per cycle.
     - CI run time, recorded in the README.
   * - R9
     - The access budget left out precharge release, the detector and the
       sense-enable drive, and took the kit's flop delay from the wrong view.
     - minor
     - The budget is itemized to 2.1 ns at ss_cold. The input registers are
       the project's own flops.
     - ``macro`` bench (access_time row); the crossing runs (``make
       crossings``).
   * - R10
     - The energy budget left too little for clocking.
     - minor
     - Energy is budgeted at 1.5 pJ, itemized by block.
     - ``macro`` bench (read_energy row at tt).
   * - R11
     - The model's 90 mV threshold makes production choose a faster code than
       any code that the benches run, because a real die fails only below its
       amplifiers' actual offset.
     - serious
     - The macro bench reads at code 1, the fastest code that production can
       choose, and at every slower code. The replica's base load is sized so
       that code 1 gives its split at every corner.
     - ``macro`` bench (readback, read_disturb and bitline_split rows at codes
       1 to 7).
   * - R12
     - Read SNM judged on a cell alone misses the rise of avss under a whole
       row's read current through the footer.
     - serious
     - The footer is sized for a row's read current at the fast corners, and
       the ``snm`` bench places the cell in a row of sixteen that shares one
       footer, mismatch runs included.
     - ``snm`` bench (read_snm and read_snm_mismatch rows).
   * - R13
     - The first read after a long idle period starts with avss at its
       standby level, and the macro bench only read after writes.
     - serious
     - The wordline enable waits for the footer's gate line as well as the
       precharge line, and the footer discharges avss within a few tens of
       picoseconds. The macro bench starts from the settled standby
       operating point and reads first.
     - ``macro`` bench (first read); ``standby`` bench (discharge time).
   * - R14
     - Kit flops as the fifteen input registers leak about 27 nA each at
       ff_hot, 1.6 nA per bit on their own.
     - serious
     - The input registers are the project's own flops with minimum-width
       NMOS and 0.2 um PMOS, and idle-low drivers use 0.18 um PMOS.
     - ``leakage`` bench (leakage_per_bit row, ff_hot).

2. Review of the first landing
==============================

The first whole-macro landing was reviewed from the macro bench's waveforms
at tt (code 1, read of row 9) and by a reading of the specification, the
changed plan and the circuit. Rows R15 to R23 are findings 11 to 19 of the
second review in the design review of the architecture, in that order.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - At tt the wordline enable falls 0.30 ns after the replica detector
       and the wordline 0.21 ns later, so the low bitline of every selected
       column discharges to 0 V on every read.
     - serious
     - The detector ends the wordline through one NAND of the detector and
       the read state, the wordline enable and each row's pull-down. The
       wordline now falls 0.28 ns after the detector at tt and the low
       bitline falls a further 181 mV after sense enable, against targets of
       0.15 ns and 150 mV that were missed after seven recorded attempts (a
       rail pull-down reached 0.20 ns and 58 mV but read above 2.5 pJ).
     - ``macro`` bench (bitline_overshoot_mv); design note "Retimed read
       control: targets missed".
   * - R16
     - At tt the wordline reaches half supply 1.25 ns after the edge,
       because the gates from the registers to the wordline were drawn long
       and narrow for leakage.
     - serious
     - The path from the active state through precharge release and the
       footer gate to a rail-driven wordline is sized for speed: the
       wordline is at half supply 0.80 ns after the edge at tt, and the
       access time at ss_cold fell from 3.00 to 2.26 ns.
     - ``macro`` bench (access_time row); stage table of ``make groups``.
   * - R17
     - Precharge that returns as the wordline falls would overlap sense
       enable and fight the regenerating latch.
     - serious
     - Precharge, the sense amplifiers' own included, returns only after
       the active state clears and sense enable has fallen. The sense-enable
       pulse is 1.83 ns at ss_cold against 0.61 ns from sense enable to q.
     - ``macro`` bench (readback and read_energy rows at every corner).
   * - R18
     - The energy target did not follow from the arithmetic of the bitline
       swing and the restore.
     - serious
     - The target after the retime is 2.2 pJ at tt, with each block group
       measured on its own supply. The retimed macro reads at 2.488 pJ: the
       replica fires when the low bitline is near 0.3 V, so the restore is
       set by the replica's delay, and the faster control's own nodes cost
       more than the shorter wordline saves. The target is missed and
       recorded; the 2.5 pJ row is met with 12 fJ of margin.
     - ``macro`` bench (read_energy row); ``make groups``.
   * - R19
     - A faster clock-to-wordline path adds about 17 nA at ff_hot to a
       macro already at 0.998 nA per bit.
     - serious
     - The standby clamp is weaker (avss 345 to 462 mV, hold SNM at least
       303 mV), and the off-path drivers are longer. The macro idles at
       0.950 nA per bit at ff_hot with the retimed path, against a target
       of 0.92 nA that was missed after seven recorded attempts.
     - ``leakage`` bench (leakage_per_bit row); ``standby`` bench.
   * - R20
     - In a tile of mirrored cells each row shares one poly wordline, so the
       side dummies' access gates sit on the live wordlines. A tile schematic
       with every dummy on vss shows 8 access gates per live wordline against
       12 drawn, and a per-cell wordline load over four cells is 1.5 times
       too large.
     - serious
     - The tile schematic puts the side dummies on the live wordlines with
       their bitlines on vdd, and each line's capacitance is divided by the
       six cells that it spans.
     - Tile configuration's lvs (216 devices, 17 ports match);
       ``tables/tile_loads.csv`` from ``scripts/tile_loads.py``.
   * - R21
     - A tile of minimum-width bitlines under 18 um across has no Metal1 line
       over 0.3 um, no Metal2 line over 0.39 um and no N+ point 20 um from a
       tie, so the kit-rule figures would be taken over an empty set.
     - serious
     - The ring's vdd and vss straps are 0.5 um wide on Metal1 and Metal2.
       The measurement exits with an error when it finds no qualifying pair.
     - ``kit_rules`` bench (lub_distance, m1_wide_space, m2_wide_space rows);
       ``tests/test_kit_rules.py``.
   * - R22
     - Clamping the tile's bitlines through a precharge device (about 3 kOhm)
       instead of the snm bench's 100 ohm lets the 0-side bitline sag about
       0.26 V, so the extracted figure is read under a milder disturb.
     - minor
     - The tile_snm bench clamps every live bitline through 100 ohm and holds
       avss at the largest rise of a row read through the footer (44 mV,
       snm bench at ff, 1.32 V, 85 C, schematic cell).
     - ``tile_snm`` bench (read_snm_extracted row) beside the ``snm`` bench.
   * - R23
     - Putting all line capacitance to ground loses the coupling between
       neighbouring bitlines, and the split of a column reads high.
     - minor
     - Ground parts go to vss, and the pair and neighbour coupling are
       capacitors between the lines. The drawn tile shields each bitline
       with vdd and avss lines on Metal2, so the coupling is 3 to 9 aF per
       cell, far below the 0.15 fF assumed in the review.
     - ``tables/tile_loads.csv``; ``macro`` bench (bitline_split row).

3. Review of the model, trim and self-test
==========================================

The real-number model, the block characterization, the production trim, the
March C- controller with its bench and the flow constraints were reviewed
against the specification and the plan by working each case in Icarus or
Python. Rows R24 to R28 are the faults that the review could show. The review
found the controller's element order, address turns and compare pipelining
correct, and 23 further faults of its own (every idempotent coupling class in
both address orders, inversion and state coupling, stuck-at, transition and
address faults) were all flagged by the bist bench. It ran no flow.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R24
     - A parameter row with a read SNM of 0 or below made the model return
       the word and only then lose it, a deceptive read-destructive fault that
       March C- cannot see, so the trim and the model_march row passed on a
       cell that every read disturbs.
     - serious
     - Such a read fails: q is X, the read is counted and the word is lost.
     - ``tests/test_model.py`` (a read without SNM fails all 160 reads).
   * - R25
     - A row with a decimal code (0.5), an eighth column or a unit suffix
       (1.500ns) was read with its columns shifted, or silently.
     - minor
     - A row must hold exactly seven whole tokens, with an integer supply and
       code and five plain numbers.
     - ``tests/test_model.py`` (each malformed row stops the model).
   * - R26
     - A read that failed inside the last access's cycle still showed the
       earlier read's data when that arrived, and a late arrival was judged
       against the last period only, so an early edge after a regular run
       saw the old word.
     - minor
     - q goes to X at every read edge. Data that has not arrived by the next
       edge, whatever the period, is overwritten with X and counted.
     - ``tests/test_model.py`` (q unknown until arrival, late data after an
       early edge).
   * - R27
     - The trim took the first passing code and added the guard step without
       marching the guard code, so codes out of order could ship a failing
       code.
     - minor
     - The guard code is marched as well, and the trim fails when it does not
       pass.
     - ``tests/test_model.py`` (guard code failing); ``model`` bench.
   * - R28
     - With a chosen code above 1, the macro bench's read at code 1 counted
       in the readback and split rows, which hold the chosen code and the
       slower ones.
     - minor
     - Reads below the chosen code are printed apart
       (faster_readback_errors, faster_split_mv).
     - ``macro`` bench. The trim chooses code 1 at every corner, so no run has
       read below the chosen code yet.

4. Review of the read path for margin
=====================================

The signed-off macro was reviewed from its netlists and the macro bench's tt
waveforms, and the plan drawn from that review was read once more before the
work. Rows R29 to R38 are findings 20 to 29 of the third review and of the
review of that plan in the design review of the architecture, in that order.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R29
     - The replica's own discharge was about 30 ps of a 0.17 to 0.33 ns path
       from the detector to sense enable, so each trim code moved the split
       by about 20 mV on a base of 400 to 600 mV and the trim chose code 1 at
       every corner.
     - serious
     - Sense enable is one gate after the detector, the replica row is
       driven one stage after the enable while a real row waits for the
       rail and its pass device, and the trim switches are PMOS, which pass
       a full level. The split now grows by 20 to 30 mV per code from 6 to
       64 mV at code 0 (model bench, 1.08 V), and the trim chooses codes 3
       to 6.
     - ``model`` bench (split per code); ``macro`` bench (split at every
       code read, split at the chosen code); bitline_split row.
   * - R30
     - The wordline fell about 0.5 ns after the detector at ss_cold, because
       each row's pull-down also discharged the 60 fF rail through the pass
       device.
     - serious
     - The held stop is set by the detector itself in a read and drives
       wlenb, which pulls the rail down and turns on every row's kill
       device, in parallel with sense enable.
     - ``macro`` bench (wordline_fall_ps, bitline_overshoot_mv);
       read_energy row.
   * - R31
     - Stacked 3 um feet and 1 um isolation devices loaded sense enable with
       about 125 fF, and the amplifiers and their enable took 0.675 pJ per
       read at tt.
     - serious
     - Isolation 0.5 um, feet 2 x 0.4 um in parallel, latch pair 1.8/0.2 um,
       for an offset sigma of 9.6 to 9.9 mV (sa_offset, 30 samples).
     - sa_offset_sigma row; read_energy row.
   * - R32
     - The sense-enable pulse lasted 1.83 ns at ss_cold because it ended
       through six weak inverters and the flop's clear, and a detector still
       high at the next edge cleared a new write.
     - serious
     - Bitline and replica precharge return once the row is down (stopd);
       the amplifiers' own precharge after sense enable falls. The clear is
       stop and stopd, released one gate after the access is disarmed, and
       an access is armed only once the detector has been seen low.
     - ``pin_timing`` bench (minimum cycle at the chosen code and code 7,
       and a run below it); ``powerup`` bench; readback row at the minimum
       cycle. The planted fault clear_release_slow, meant for this row,
       moved no row and is a listed miss in signoff/pending.
   * - R33
     - At the end of a write the stop stayed high, so the wordline fell only
       through the weak pull-ups of wlenb while precharge and the equalizer
       returned one stage after actb.
     - serious
     - A write has its own stop, set by the write chain from the detector,
       and precharge returns from stopd, after the row is down.
     - readback row at every corner and at the minimum cycle.
   * - R34
     - The amplifiers' inner nodes floated during a write, since their
       precharge was gated by pcb, which is high then.
     - minor
     - The amplifiers' precharge spcb is low whenever no read is sensing,
       writes included, and its comment says so.
     - readback row after a write at every corner.
   * - R35
     - Leakage was met by 5 percent (243 nA at ff_hot), with idle-off
       drivers on sense enable, actb and q and fourteen registers at 40.5 nA.
     - serious
     - Registers and output latches resized (about 21 nA less); off-path
       control devices narrow and longer than minimum.
     - leakage_per_bit row; per-group leakage table.
   * - R36
     - The wordline target after the detector, with sense enable one gate
       after it, would still leave the wordline 0.1 ns after sense enable.
     - serious
     - The target is measured against sense enable, the stop firing from
       the detector in parallel with it.
     - ``macro`` bench (wordline_fall_ps).
   * - R37
     - The minimum cycle was measured at code 1 with no guard, while code 7
       carries about three times the replica load and recovers last.
     - serious
     - The pin-timing bench measures it at the chosen code and at code 7 at
       every corner, the longer goes to tables/minimum_cycle.txt, which the
       model and the macro bench read, and the macro bench runs a write and
       its read-back at that cycle plus 10 percent for every code it reads.
     - readback and read_disturb rows; ``pin_timing`` bench.
   * - R38
     - Three parts of the work each touched the sense-enable driver or the
       amplifier it drives.
     - serious
     - The sense-enable path and the amplifier's size were set in one part;
       the registers and output latches, which leave the path alone, in
       another.
     - bitline_split row; split printed at every code.

5. Review of the write path and recovery
========================================

The landed read path was reviewed from its netlists and from waveforms of the
macro deck with the control's nodes saved, and the plan drawn from that
review was read once more before the work. Rows R39 to R50 are findings 32 to
43 of the fourth review and of the review of that plan in the design review
of the architecture, in that order.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R39
     - The write-mux gates rose 134 to 250 ps after the selected row, so the
       row read the cell first, the twin line floated down with the written
       one, and the cell was left with both nodes low as its row fell. With
       the kit's mismatch, a written word lost up to 25 of 48 bits.
     - serious
     - The driver is enabled from the active state through a NAND4 with the
       stop and a 5.0/0.26 um pull-up, from a copy of the active state of its
       own, so the written line leads the row by 155 to 279 ps; cross-coupled 0.3 um keepers hold the twin line at
       vdd. The write bench lost 1 or 2 of 4 writes at four corners before,
       and none after, nominal and with three mismatch samples a corner.
     - ``write`` bench (write_lost, write_low_node, write_high_margin,
       write_lost_mismatch rows); planted fault write_driver_pullup_long.
   * - R40
     - The replica bitline swung to ground in every read and was discharged
       through every write, and its recovery set a 4.66 ns cycle at
       ss_cold.
     - serious
     - The replica row ends at the detector and is enabled for reads only;
       its precharge is 1.0 um. The minimum cycle is 2.879 ns at ss_cold
       (pin_timing bench, 4.660 ns before). The replica still reaches about 16 mV at
       ss_cold, since its eight cells pull it from the trip to ground in
       about the time the detector and the row's turn-off take, but its
       restore is off the path that sets the cycle.
     - ``pin_timing`` bench (minimum cycle at the chosen code and code 7);
       ``model`` bench (no replica rise in a write).
   * - R41
     - The write pulse was the detector through six inverters sized for
       ff_hot, so at ss_cold the row stayed up 0.92 ns.
     - serious
     - The write stop detw follows the wordline rail reaching its level
       through four inverters. The row is up 0.43 ns at tt and 0.66 ns at
       ss_cold (write bench, CI run on 8231264), of which the stop latch's
       write side takes about 0.3 ns.
     - ``write`` bench (row up and down per write); ``pin_timing`` bench.
   * - R42
     - Every unselected column discharged one line to ground in a write.
     - minor
     - 0.3 um NMOS clamps gated by the other column's write-mux gate hold
       those lines at 215 mV (ss_cold) to 405 mV (ff_hot) or more, and the
       pulse is shorter. Energy per write at tt fell from 2.333 to 1.897 pJ
       (macro bench, CI run on 8231264).
     - ``write`` bench (half_selected_low_mv); ``macro`` bench
       (write_energy_pj).
   * - R43
     - The macro bench ran its fast pairs at 1.1 times the longest row of the
       minimum-cycle table at every corner, so four of the five rows were
       held by no transistor run, and the planted clear slip weakened a
       pull-up in parallel with one on the delayed stop.
     - serious
     - The macro and write benches run at their corner's own row plus 10
       percent, and at a crossing of the ranges, where no row was measured,
       at the longest row. The clear's release is now the arm-side pull-up
       alone, and the recovery slip weakens it.
     - readback row at each corner's minimum cycle; write_lost row; planted
       faults clear_release_slow and clear_arm_pullup_long.
   * - R44
     - The model's split was 42 to 62 mV below the transistors'.
     - minor
     - Three causes, found by comparing the model's decks with the macro's
       waveforms at tt: the control deck left out the replica row's matching
       devices, which were also wired as drains, so the replica row rose 10
       to 16 ps early; the column deck's row of fixed-bias gate loads rose
       40 mV slow at its top; the column deck released precharge with actb
       and shared the footer with the replica cells, which no longer read
       with the row. The read arming rdarm also reached only 0.69 to 0.74
       vdd as the detector crossed, so sense enable waited for it in the
       macro and not in the model; it is now full 40 ps ahead. The split
       error is 4.6 to 16.9 mV at the five corners (macro bench, CI run on
       8231264).
     - ``macro`` bench (model_split_error_mv at every corner).
   * - R45
     - Planted faults aimed at the whole-macro bench reran it at every
       corner, 1222 s of a CI run.
     - minor
     - Recovery and write slips aim at the write bench's nominal row, about
       40 s a corner.
     - CI time in the README.
   * - R46
     - A stop that reset on the detector's fall would never be held in a
       write, where the detector stays low, so stopd would fall under an
       active state and precharge release twice.
     - serious
     - The stop is held until the active state ends and is reset by act;
       the detector's fall only arms the next access.
     - ``write`` bench (a second write and a read at the minimum cycle);
       readback rows.
   * - R47
     - A driver enabled from the active state would still be on while
       precharge returned, four to five stages before the active state ends.
     - serious
     - The driver's NAND takes stopb, so the stop turns it off four gates
       before precharge returns.
     - ``write`` bench; ``macro`` bench (write_energy_pj).
   * - R48
     - A write delay sized at sf_cold and judged at 90 percent of supply
       would fail at ss_cold and fs_hot, where the access device lifts the
       new high node only to vdd minus a threshold.
     - serious
     - A written cell counts when its new low node is under 10 percent of
       supply and its new high node above the other half-cell's trip point
       as its row falls; the delay from the rail was checked at all five
       corners.
     - write_low_node and write_high_margin rows at every corner.
   * - R49
     - A write bench that judged only its first write would fix its figures
       before recovery starts, so a recovery slip would move no row.
     - serious
     - The write bench writes four cells, the last three and a read at the
       corner's minimum cycle plus 10 percent, and counts a lost write.
     - write_lost row; planted fault clear_arm_pullup_long.
   * - R50
     - Twenty mismatch samples a corner of a 45 s deck, with slips rerunning
       them, would take about 200 CPU-min.
     - serious
     - Three samples a corner, each written cell with its own draw, and the
       slips aimed at the nominal row.
     - CI time in the README.
   * - R51
     - Under mismatch a tt read misread: the latch held 12 to 22 mV at sense
       enable behind the read mux and isolation.
     - serious
     - Isolation 2.0 um and mux 1.2 um; the model fails latch splits under
       70 mV.
     - readback_mismatch row.
   * - R52
     - Registers holding 1 or facing moved pins leaked 6.5 to 7.7 nA each,
       1.309 nA per bit at ff_hot.
     - serious
     - Slave input and assists footed by clk; idle-off paths stacked or long.
     - leakage_per_bit row over eight idle states.
