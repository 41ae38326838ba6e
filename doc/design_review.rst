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
it. "Pending" names the part that will cover a case not yet built.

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
     - ``macro`` bench (bitline_split row at codes 1 to 7); pending: the
       model and its split error against the transistors.
   * - R5
     - When code 7 passes first, the guard code does not fit in trim[2:0] and
       wraps to the fastest code.
     - serious
     - The trim script exits with an error when no code passes or code 7
       passes first.
     - pending: the trim script and its pytest cases.
   * - R6
     - One parameter set cannot serve both the trim at 1.08 V and the
       agreement check at the corner's own supply.
     - serious
     - The model's parameter file is keyed by corner and supply.
     - pending: the model (model_agreement row).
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
     - ``macro`` bench (access_time row); pending: the crossing runs.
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
