=====================================
Design review of the ringamp MDAC plan
=====================================

1. Findings
===========

The architecture's review (Design Review of the leerin Plan, section 1) gave findings
R1 to R11. A second reading of the architecture and the specification gave four more
cases, of which three held and stand here as R12 to R14. The table below
records each finding as the project's own, with the failing case, its
severity, the fix or the reason for none, and the test or run that covers it.
A finding whose part is not built yet names the step that covers it and the
row of ``signoff/pending`` that keeps it open.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - R1
     - high
     - A mid-rail switch with a 1.2 V gate needs over 200 um of lvt pfet for
       3 kohm at ss and -40 C, which loads X; a native X switch leaks into X.
     - The MDAC's mid-rail switches get gates boosted towards 1.8 V inside
       the cell, and no native sits on X or an output. The ringamp's own
       switches (C_SMALL) are minimum lvt transmission gates on an 11 fF
       capacitor and carry no signal.
     - Open, step 3 (MDAC cell); on-resistances at ss and -40 C enter the
       sizing report in step 4. Pending rows ``mdac1p5:*:mdac1p5*``.
   * - R2
     - high
     - B1 has no DC path, so an operating point puts it anywhere; a dropped
       ``.ic`` on an unlabelled net lets the drift row pass by luck.
     - B1 is labelled on metal in the ringamp's top cell. The wake bench
       presets it with ``.ic`` without ``uic`` to the value that ``size``
       writes into ``design.json``.
     - Ringamp layout labels (signoff lvs of ringamp). The cycling deck and
       the 50 mV preset test are step 5, row ``mdac1p5:spec:drift``.
   * - R3
     - high
     - A committed datasheet with measured results can never equal a fresh
       ``views`` run, so ``rebuilt`` fails every time.
     - Only deterministic views are compared; results go to a table that
       names its run.
     - Open, step 7, row ``leerin:views:lef``.
   * - R4
     - medium
     - The MDAC instantiates bootsw while ``size bootsw`` writes elsewhere,
       so layout and signoff see no switch or the wrong one.
     - ``size ringamp`` sizes the MDAC's switches and records ``-switch``;
       bootsw is built before the MDAC rows.
     - Open, step 2 (the next issue), row ``leerin:size:bootsw``.
   * - R5
     - medium
     - A static load hides the kick of the next stage's capacitors, which
       connect 3 ns into the amplify phase holding old levels.
     - The wake bench connects a switched copy of the next stage, 200 fF per
       side holding the previous output, 3 ns after wake-up. The sub-ADC
       tap belongs on X and enters the MDAC benches.
     - Wake bench (First Look at the Ringamp, section 2); residue bench in
       step 3, row ``mdac1p5:spec:settling``.
   * - R6
     - high
     - On 2 cores signoff's simulations alone fill the CI budget.
     - Per-bench budgets, signoff beside tcltest, cost per conversion
       measured on the first extracted layout.
     - Cost per conversion and CI wall time in First Look at the Ringamp,
       section 4; run count in Simulation Budget.
   * - R7
     - high
     - A stage 1 sized for speed misses the offset row 2 to 5 times.
     - The input stage is sized for offset first from a Pelgrom constant of
       6.6 mV.um fitted to the review's inverter-pair runs (sizing report,
       section 2). The second stage and the diode loads add mismatch divided
       by the stage-1 gain of about 2.7, which the estimate leaves out.
     - The 40-seed offset row in step 5, row ``mdac1p5:spec:offset``.
   * - R8
     - high
     - A pfet or a native standing across the supply in power-down leaks
       tens of nA; a CMOS resistor used as the power-down switch leaks uA.
     - Every path from VDD to ground in power-down passes an
       nfet_01v8_lvt footer on EN; the dead-zone resistor never cuts a path.
       Its native branch has L of 0.9 um and its gate VBN is held at ground
       in power-down.
     - Test ``written-5`` (no supply path in power-down in the written
       netlist) with its planted cases ``sleep-1`` and ``sleep-2``. The
       leakage row is step 5, row ``mdac1p5:spec:leakage``.
   * - R9
     - medium
     - The full ``check`` sweep takes over 80 min on 2 cores.
     - ``check`` simulates the schematic unless asked, and prints its
       estimate.
     - Open, step 6, row ``leerin:check:corners_mc``.
   * - R10
     - medium
     - A dead-zone patch on the sizing code is undone by ``size``.
     - The patch lowers the resistor in the written sizes.
     - Open, step 5, row ``leerin:fault:dead_zone_small``.
   * - R11
     - medium
     - A Cs/Cf error of 0.5 % alone uses the whole 1 mV settling row.
     - Common-centroid MIM array with dummies, X shielded with matched
       coupling, ratio reported after extraction.
     - Open, step 3, row ``mdac1p5:spec:settling``.
   * - R12
     - high
     - The next stage's sampling ends on the edge that powers the ringamp
       down. A sampling switch that opens 0.2 ns late holds an output that
       the dying ringamp has already moved, while ``settle_err_mv`` reads
       the output before the edge.
     - The residue benches end the next stage's sampling 0.5 ns before the
       power-down edge and read ``settle_err_mv`` from the value its
       capacitors hold. The wake bench shows both timings.
     - Wake bench, figures ``held_late_mv`` and ``held_early_mv`` (First
       Look at the Ringamp, section 2). Residue bench in step 3, row
       ``mdac1p5:spec:settling``.
   * - R13
     - high
     - X released after the input switches open keeps their
       signal-dependent channel charge, which SDR cannot see.
     - X opens first, then the input switches (bottom-plate sampling).
       ``settle_err_mv`` takes Vin as the bottom-plate voltage just before
       X opens. The wake bench already releases X 0.5 ns before the bottom
       plates move.
     - Probe ``doc/probes/bottom_plate.spice`` (section 2). MDAC timing in
       step 3, row ``mdac1p5:spec:settling``.
   * - R14
     - medium
     - A residue sine of one cycle in 64 conversions moves Vin by at most
       39 mV between conversions, so the next-stage kick of a 12 MHz input
       is never exercised.
     - The residue benches use 31 cycles in 64 conversions (12.1 MHz at
       25 MS/s), so successive residues carry nearly the full 0.8 V change.
     - Residue bench in step 3, rows ``mdac1p5:spec:sdr`` and
       ``mdac1p5:spec:settling``.

2. Runs behind the new cases
============================

The case of R12 was run on the wake bench at every corner (First Look at the Ringamp,
section 2). The case of R13 was run with ``doc/probes/bottom_plate.spice`` at
tt: one side of the sampling network, 400 fF, an ideal-bootstrapped
nfet_01v8_lvt input switch of 10/0.15 um and an nfet_01v8_lvt X switch of
2/0.15 um with a 1.8 V gate (ngspice 45, run of 2026-12-19 at commit
c34a8bd). The table below gives the X voltage after the bottom plates move
to VCM, against the ideal 1.2 V - VIN.

.. list-table::
   :header-rows: 1

   * - VIN (V)
     - Error, X opens first (mV)
     - Error, X opens last (mV)
   * - 0.4
     - -3.97
     - 15.11
   * - 0.5
     - -3.80
     - 15.81
   * - 0.6
     - -3.61
     - 16.51
   * - 0.7
     - -3.36
     - 17.21
   * - 0.8
     - -2.95
     - 17.93

Opening X last adds 19 to 21 mV at X, of which 1.8 mV changes with VIN over
the 0.4 V range. That is the signal-dependent charge of the case, larger
than the 1 mV the case estimated. The residual of opening X first is mostly
the X switch's own charge, which is common to both sides.

3. Not taken
============

The fourth case held that the offset row's 40 mismatch samples run at all
seven corners, 280 runs. signoff 1.6c runs a row with samples at the typical
corner only, unless the row names corners. A probe configuration with three
corners and a row of three samples ran three runs, all at tt. The offset row
therefore costs 40 runs, and the case is wrong. Its request to recount the
runs from the locked table, faults included, was carried out, and the count
stands in Simulation Budget, section 1.
