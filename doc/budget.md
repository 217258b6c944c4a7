# Simulation Budget

## 1. Solver

Every sign-off simulation uses ngspice's KLU solver, set by `options =
"klu"` in the spice table of `signoff/mdac1p5.toml`. The table below gives
one run of the wake bench on the R/C-extracted ringamp at tt, with and
without it. The deck is the one `signoff sim` writes from a copy of the
configuration with `parasitics = "rc"` for the ringamp, run of 2026-12-19 at
commit f5b5729. It simulates 27 conversions (25 warm-up cycles and two
measured ones) on a netlist of 90 devices and 3808 resistors, one thread.

| Solver | CPU | settle_err_mv | step_mv | cm_mv | q_wake_pc | hold_error_mv |
|--------|----:|--------------:|--------:|------:|----------:|--------------:|
| KLU | 120 s | -11.694 | 6.867 | -9.303 | 2.910 | 3.224 |
| default | 570 s | -11.694 | 6.867 | -9.303 | 2.910 | 3.224 |

KLU cuts the run 4.7 times and changes no printed figure. Loading the models
and the netlist takes 2.2 CPU-s of each run.

## 2. Cost per conversion

The table below gives the CPU time per simulated 40 ns conversion of the
ringamp on the compact layout, with KLU, one thread. Each figure comes from
`doc/study/cost.tcl`, which takes the mean of two runs of each deck and
subtracts a run stopped after 0.1 ns, which covers the models, the netlist
and the operating point. The wake bench runs 27 conversions at a relative
tolerance of 1e-4, the cycling bench 100 at the default. The rows on the
reduced R/C netlist come from the run of 2026-12-20 at commit 0cf652d, on
the decks that `doc/study/extraction.tcl` wrote at commit 539067a, whose
netlist is the same, three decks at a time on the 8-core machine. The
other rows come from the run of 2026-12-20 at commit fdc8b86, on the decks
of commits 663084e and 791a5d1, three decks at a time. On another pass,
six at a time, the same decks gave figures up to 30 % apart, so the table
is good to about that.

| Deck | Extraction | tt | ss_cold | ff_hot |
|------|------------|---:|--------:|-------:|
| Wake bench | R/C, signoff's, 2370 resistors | 6.77 s | 6.91 s | 6.18 s |
| Wake bench | R/C, reduced by `leerin extract`, 571 resistors | 1.54 s | 1.65 s | 1.45 s |
| Wake bench | C only | 1.14 s | 1.29 s | 1.07 s |
| Cycling bench from B1 at 0 V | R/C, reduced | 1.33 s | 1.39 s | 1.23 s |
| Cycling bench from B1 at 0 V | C only | 0.71 s | 0.79 s | 0.73 s |
| Wake bench | R/C, reduced, resized and balanced ringamp, 583 resistors | 1.80 s | 1.97 s | 1.95 s |
| Cycling bench from B1 at 0 V | R/C, reduced, resized and balanced ringamp | 1.33 s | 1.44 s | 1.40 s |

The last two rows come from the run of 2026-12-20 at commit 071dd51 of
`doc/study/cost.tcl`, on the decks of that commit's `signoff run`, three
decks at a time, each held to a core of its own with `taskset` while a
2-core `.ci/run` and a study at low priority shared the machine. The
resized ringamp (Speed of the Ringamp at ss and -40 C) has a wider
resistor, a wider stage-2 footer and 12 more resistors after reduction,
and its wake conversion costs 17 to 20 % more than the compact layout's.

The sign-off judges every cell on the reduced R/C netlist (Extraction of
the Ringamp). It costs 1.3 to 1.9 times as much as C-only extraction here,
and the extraction study measured it 3.1 to 3.3 times cheaper than
signoff's full R/C netlist on both benches. The switch's benches, on its
reduced netlist, took 23.6 s (THD) and 3.9 s (on-resistance) a run at
ss_cold in a run of `cost.tcl` of 2026-12-20 at commit 2ce6dd2, on the
decks of that commit's `signoff run`.

## 3. Runs of a whole sign-off

The table below counts the simulations of one `signoff run` from the locked
specification table, with the faults of the architecture's sign-off section,
once the MDAC is built. A bench run prints every figure of its bench, so
rows that share a bench share its runs. A row with `samples` runs at the
typical corner only (signoff 1.6c). Where section 2 measured the ringamp
alone on the reduced R/C netlist, the cost per run is that figure, the
slowest corner's, with its loading; the MDAC's switches and capacitors will
add to it. The other runs keep the architecture's budget or an estimate.

| Item | Runs | Basis | CPU per run | CPU |
|------|------|-------|-------------|-----|
| residue (sdr, settling, current, sdr_stretch) | 7 | 72 conversions, seven corners | 143 s, ringamp at the wake bench's tolerance | 16.7 min |
| residue_fft (thd_fft) | 1 | 72 conversions at tt | 143 s | 2.4 min |
| sleep (leakage at 27 C) | 7 | seven corners at 27 C | 15 s estimate | 1.8 min |
| sleep (leakage_hot) | 1 | ff_hot | 15 s estimate | 0.3 min |
| cycling (drift) | 14 | 100 conversions, seven corners, two B1 starts | 145 s, measured | 33.8 min |
| offset | 40 | 40 samples at tt | 15 s budget | 10 min |
| bootsw_thd and bootsw_ron | 14 | seven corners each, on the reduced netlist | 23.6 s and 3.9 s, measured at ss_cold | 3.2 min |
| fault dead_zone_small (spec:sdr) | 7 | residue at seven corners | 143 s | 16.7 min |
| fault c_small_open_drift (spec:drift) | 14 | cycling at seven corners | 145 s | 33.8 min |
| faults c_small_open, bootstrap_cap_short (lvs) | 0 | extraction only | - | - |
| fault ktc_units (own test) | 0 | no simulation | - | - |
| Total | 105 | | | 119 min |

The costs per run are those of the resized ringamp at ss_cold. On the
reduced R/C netlist the count passes the 100 CPU-min of the architecture's
budget table by 19 min, before the MDAC's own devices add to it; on the
compact layout before the resize it was 111 min, and on C-only extraction
80 min. A residue run of the ringamp alone passes the 120 s of its own
budget by 23 s. The two cycling items take 68 min. Both B1 starts give
the same drift at every corner of the extraction study and of the
sign-off, because B1 settles within the warm-up, but the locked drift row
asks for both. Today's sign-off runs the wake bench at seven corners, the
cycling bench at seven corners from both rails and the switch's two
benches at seven corners, about 44 CPU-min at the measured cost.

## 4. Wall time of CI

The table below gives the wall time of `.ci/run` on a clean clone with an
empty HOME on this machine. The 2-core run was held to two cores with
`taskset -c 0,1`.

| Commit | Cores | `.ci/run` | CPU |
|--------|------:|----------:|----:|
| 526d0c5, first cut | 8 | 32 s | 2 min 22 s |
| 526d0c5, first cut | 2 | 72 s | 2 min 4 s |
| 9d0b555, common-mode repair | 8 | 221 s | 25 min 17 s |
| 9d0b555, common-mode repair | 2 | 754 s | 24 min 19 s |
| fdc8b86, settling repair | 2 | 723 s | 23 min 37 s |
| 43e377c, input ranges and gate stress | 2 | 1175 s | 38 min 26 s |
| ee74d30, the same after a read-through | 2 | 1230 s | 40 min 14 s |
| b43659b, every cell on the reduced R/C netlist | 2 | 2074 s | 67 min 56 s |
| 071dd51, resized and balanced ringamp | 2 | 2029 s | 65 min 34 s |

Both repairs' sign-offs simulate the wake bench at seven corners and the
cycling bench at seven corners from both rails, on C-only extraction, and
tcltest adds about 2 CPU-min, most of it the schematic runs of the
common-mode tests. The settling repair's wake bench costs more per
conversion at its tighter tolerance, and its tests extract the layout once.

At commit ee74d30 signoff's spec check took 1209 s of the 1230 s, and
tcltest ran beside it from 11:19 to 11:28. The read-through between the two
commits left design.json, the sizing report and every signoff figure as
they were, so the two runs differ by the machine alone. The switch's THD bench runs
longer at the switch's new width, and tcltest now sizes every option at
both ends and the middle of its range and runs the command line just past
each end. The run stays within the 55 min of the budget table.

At commit b43659b the sign-off judges every cell on the reduced R/C netlist
and the wake bench reads both signs of the step. signoff's spec check took
2048 s, and tcltest ran beside it from 14:14 to 14:35; its new tests run
the wake bench on signoff's full R/C netlist at tt and ff_hot. The commits
after it order Magic's pieces before the reduction, which moved the
netlist from 559 to 571 resistors. The run stays within the 55 min of the
budget table.

At commit 071dd51 the ringamp is resized and its benches run at VBN 0.9 V
and VBP 0.5 V (Speed of the Ringamp at ss and -40 C). signoff's spec check
took 1996 s, and tcltest ran beside it from 19:08 to 19:30; its new tests
run the schematic wake bench at tt and ss -40 C for the speed model. The
spec check took 52 s less than at commit b43659b although a conversion of
the resized ringamp costs more in section 2. The gap lies within that
section's spread of about 30 %, and the other cores ran studies at low
priority. The run
stays within the 55 min of the budget table.
