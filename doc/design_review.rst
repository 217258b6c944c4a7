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
       C_SMALL switches are transmission gates whose nfet gates a booster
       in each half lifts above VDD (R19).
     - Open, step 3 (MDAC cell). The C_SMALL switches' on-resistances at ss
       and -40 C stand in the sizing report, and test ``cmloop-9`` holds
       one of them to a single-device run. Pending rows
       ``mdac1p5:*:mdac1p5*``.
   * - R2
     - high
     - B1 has no DC path, so an operating point puts it anywhere; a dropped
       ``.ic`` on an unlabelled net lets the drift row pass by luck.
     - B1 and VB1REF are labelled on metal in the ringamp's top cell. The
       benches preset both with ``.ic`` without ``uic`` to the values that
       ``size`` writes into ``design.json``, and the wake bench runs 25
       warm-up cycles first. The ringamp cycling deck builds its figure
       from v(B1) just after the start.
     - Ringamp layout labels (signoff lvs of ringamp); test ``cmloop-7``,
       where a dropped preset voids the cycling run. The MDAC's cycling
       deck and the 50 mV preset test are step 5, row
       ``mdac1p5:spec:drift``.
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
     - ``size ringamp`` sizes the MDAC's switch into the same design
       folder and records ``-switch`` (lvt by default) in ``design.json``;
       ``layout`` draws that variant and signoff judges it. bootsw is built
       before the MDAC rows.
     - Tests ``switch-2``, ``switch-3`` and ``layout-4`` (the recorded
       native variant is the one drawn); signoff drc, lvs, pex and lef of
       bootsw.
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
       netlist, which ``size`` also refuses) with its planted cases
       ``sleep-1`` to ``sleep-5``. A pfet on ENB with L of 1 um counts as
       off, as the boosters' drivers need. The leakage row is step 5, row
       ``mdac1p5:spec:leakage``.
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

4. Findings of the ringamp repair
=================================

The first cut showed two faults that the architecture had not caught, and a
review of the revised plan added more (Design Review of the leerin Plan,
section 3). The table below records them in the form of section 1. The
settling repair took up R16, R20 and R21.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - R15
     - high
     - The first cut's output common mode sat -94 to +289 mV from VCM after
       extraction. Each half's feedback pins its X to its trip point, so B1
       moves the output only through a trip-point shift, and a C_SMALL loop
       referred to VCM leaves the corner's B1 shift over one plus the lever.
     - VB1REF comes from a replica of one first-stage half held on the
       stage-2 trip point by an amplifier, so it follows the B1 that each
       corner needs.
     - Own row ``ringamp_drift`` on the ringamp cycling bench, both rails,
       seven corners (Common-Mode Path of the Ringamp, sections 4 and 5).
   * - R16
     - high
     - After extraction the first cut settles at no corner; wiring adds
       about 36 fF to each stage-1 output and 13 fF to each second-stage
       node.
     - Compact layout in two tiers, each half's stages side by side and the
       inputs laid A B B A at the centre: 17.2 to 18.2 fF on A and 4.6 to
       5.0 fF on BP and BN (First Look at the Ringamp, section 5, run at
       commit 791a5d1). Longer diode loads, a wider stage 2 and a dead-zone pfet
       on VBP at 0 V. The output still rings after extraction at tt, ss_hot,
       sf and ss_cold; the remedies named in First Look at the Ringamp,
       section 7, change the circuit and stay open.
     - Own stretch row ``ringamp_step`` and ``next_stage_hold`` on the wake
       bench after extraction at seven corners (First Look at the Ringamp,
       sections 5 to 7); row ``mdac1p5:spec:settling``.
   * - R17
     - high
     - Tail devices in the first stage, to raise the lever, cut the input
       current about five times at ss and -40 C.
     - No tails. The input sources stay on the rails through the footers,
       and accuracy comes from the replica.
     - The wake bench at ss_cold (Common-Mode Path of the Ringamp,
       section 4).
   * - R18
     - high
     - A replica sampled onto C_SMALL in power-down would have to run in
       sleep, at 48 to 90 times the leakage row; a whole first-cut half as
       replica has no drive inside its dead zone.
     - The replica runs from wake-up to power-down. A switch samples its
       output onto C_HOLD at power-down and C_SMALL reads C_HOLD in sleep.
       Its stage 2 is a trip reference with no dead zone, so an amplifier
       drives VB1REF. The replica's footers are on EN.
     - Tests ``sleep-3`` (a replica footed on another line conducts) and
       ``written-5``; the replica current in the charge per wake (sizing
       report, section 4) and in the study (section 6).
   * - R19
     - high
     - Minimum lvt transmission gates for C_SMALL give 29 to 46 ns at ss
       and -40 C, and the loop does not converge in 100 cycles. Widening
       them instead puts the charge of a fast corner onto B1.
     - The nfets of the C_SMALL switches take gates that a booster in each
       half lifts above VDD; a pfet beside each handles the upper levels.
       The sizing report lists their on-resistance at ss and -40 C, the
       time constant and the charge they leave on B1.
     - Tests ``cmloop-8`` (booster level) and ``cmloop-9`` (on-resistance);
       ``cmodel-15`` to ``cmodel-18`` (booster peak, level and the largest
       voltage on a boosted device); the cycling bench at ss_cold from each
       rail.
   * - R20
     - high
     - At 1.18 s per conversion a 100-cycle run costs 120 s for the ringamp
       alone, and a whole sign-off passes the 2-core CI budget.
     - KLU in the configuration's spice table, and every cell judged on
       the reduced R/C netlist of ``leerin extract``. On the compact layout
       a conversion costs 6.2 to 6.9 CPU-s on signoff's full R/C netlist
       and 1.2 to 1.7 CPU-s on the reduced one (Simulation Budget, section
       2). On the resized ringamp a wake conversion costs 1.8 to 2.0 CPU-s
       on the reduced netlist, and the count of a whole sign-off is
       119 CPU-min against 100, 19 min over before the MDAC's own devices.
     - Simulation Budget, sections 2 and 3; the extraction study; CI wall
       time held to 2 cores in each landing's note and in Simulation
       Budget, section 4.
   * - R21
     - medium
     - Sizing from the last extraction makes a clean build depend on a
       developer's tree; the schematic alone missed at ss_cold.
     - The sizing carries a wiring capacitance per node class in its
       source (A, BP and BN, output, booster gate lines, boosted nodes,
       and the gate lines' coupling to their clocks), fitted to the compact
       layout's C-only extraction. The speed
       estimates use a square-law fit at ss and -40 C, and the sizing
       report prints the slew, the stage delays and the settling time at
       tt and there. The ringamp still misses at ss_cold on the schematic:
       its inverters share 62 mV of overdrive at their trip points.
     - Test ``wiring-1`` against each fresh extraction, ``wiring-2`` to
       ``wiring-5``; tests ``speed-1`` to ``speed-4``; the wake bench at
       ss_cold.
   * - R22
     - medium
     - A lever read with B1 preset by ``.ic`` is about half the true one,
       because C_FB carries part of the output's move back onto B1.
     - The lever is read with B1 forced by a source, the fixed point with
       VB1REF forced by a source.
     - Tests ``cmloop-2`` to ``cmloop-6``.

5. Findings of the dead-zone and speed revision
===============================================

The compact ringamp settled after extraction at ff_cold alone, and the
plan was revised in leerin Architecture, section 1.3 (Design Review of the
leerin Plan, section 4). The table below records the findings that the
speed lever and the window study take up, in the form of section 1. R25,
on the calibration search that the architecture leaves out, belongs to the
DACs and the regulation replica of the next step.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - R23
     - high
     - The passing settings of the first grid had no margin. Their
       neighbours 50 mV away failed, and one passing setting left a
       settling error of -23.9 mV that no row judged.
     - A corner's window is the rectangle of gate biases at which both
       signs meet ``ringamp_step`` and ``next_stage_hold`` and both
       settling errors stay within 2 mV. ``leerin::window`` finds it on a
       grid of ideal-source biases, and the goal is 100 mV in each gate
       voltage at every corner. The
       resized and balanced ringamp passes at tt at one setting, VBN 0.9 V
       and VBP 0.5 V, and at ff_cold over 100 mV of VBN at VBP 0.5 V; the
       other five corners have no passing setting. A shortfall of both
       steps, the speed at ss_cold and ringing at ss_hot and sf keep them
       closed. The benches run at tt's window centre.
     - Tests ``window-1`` to ``window-31``; The Dead-Zone Window of the
       Ringamp, sections 3 and 4, run of 2026-12-20 at commit 45a1423.
   * - R24
     - high
     - No DAC code reaches ff_hot. Charge shared from the rails ends at
       about 1.14 V on VBN and 57 mV on VBP, and ff_hot crept at the rails.
     - The native branch of the resistor widens from 0.42 to 1.26 um and
       the pfet branch from 1.5 to 3.0 um, so a given resistance takes a
       lower VBN and a higher VBP. ff_hot now comes nearest its limits at
       VBN 1.1 V and VBP 0.1 V, inside the reach, where commit 052c205
       missed ``ringamp_step`` at VBN 1.2 V and VBP 0 V.
     - The Dead-Zone Window of the Ringamp, section 5. The DAC's hand
       model of the gate voltage per code belongs to the next step.
   * - R26
     - medium
     - Forward body bias at fixed wells raised the charge at ff_hot towards
       216 uA against the 200 uA row.
     - The output lever replaces body bias, so no well moves and no
       generator runs. In the lever study the fixed wells added 1.63 pC a
       wake at ff_hot, past the 1.04 pC left, while the output lever took
       0.10 pC less (Speed of the Ringamp at ss and -40 C, section 3). At
       its setting nearest its limits the resized ringamp draws 0.21 pC a
       wake more at ff_hot than that of commit 052c205 at the least
       resistance.
     - q_wake at ff_hot in the lever study and in the window study.
   * - R27
     - medium
     - The order of work signed off on a netlist that did not exist yet
       and designed the replica before the circuit it copies.
     - The reduced R/C netlist came first (step 3a). The speed lever and
       the windows (step 3b) were found on it, and the DACs and the
       replica follow in step 3c. The extraction study was rerun on the
       resized and balanced layout. There the reduced netlist meets its
       allowances at no corner, and at tt its last step meets the row
       where the full netlist's misses it by 0.057 mV.
     - Extraction of the Ringamp, section 5, run of 2026-12-20 at commit
       4f90742; Speed of the Ringamp at ss and -40 C.
   * - R41
     - high
     - Driven from kit inverters, EN and ENB no longer cross together, and
       the drift row fails at ff_cold.
     - No driver is designed yet. The documents' drift figures assume
       ideal edges that cross together.
     - Row ``mdac1p5:spec:drift``.

6. Planted faults
=================

leerin Architecture, section 3, names five planted faults. The table below
gives each with the check that must catch it and where it stands. A built fault is a patch under ``tests/faults/`` that says in its
first lines that it is a deliberate test bug, with a ``[[fault]]`` entry in
``signoff/mdac1p5.toml``.

.. list-table::
   :header-rows: 1
   :widths: 20 15 35 30

   * - Fault
     - Caught by
     - Planted change
     - State
   * - bootstrap_cap_short
     - lvs
     - One metal4 sheet over both plates' contacts of the bootsw
       capacitor, in the bootsw layout script only.
     - Built. Caught by signoff's faults check (see Bootstrapped Input
       Switch, section 6).
   * - dead_zone_small
     - spec:sdr
     - The CMOS resistor lowered in the sizes that ``size`` writes.
     - Open, step 5, row ``leerin:fault:dead_zone_small``.
   * - c_small_open
     - lvs
     - C_SMALL's connection removed in the ringamp layout script.
     - Open, step 5, row ``leerin:fault:c_small_open_lvs``.
   * - c_small_open_drift
     - spec:drift
     - The same patch, judged by the drift row.
     - Open, step 5, row ``leerin:fault:c_small_open_drift``.
   * - ktc_units
     - the prediction test
     - fF read as pF in the noise formula.
     - Open, step 4, row ``leerin:fault:ktc_units``.
