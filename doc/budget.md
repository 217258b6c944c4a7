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

The table below gives the CPU time of one run of each bench on the repaired
ringamp at tt with KLU, from the same commit, one thread, loading included.
The wake bench runs 27 conversions and the cycling bench 100, from B1 at
0 V; the last column is the cycling run over its 100 conversions.

| Extraction | Resistors | Wake run | Cycling run | Per conversion |
|------------|----------:|---------:|------------:|---------------:|
| R/C | 3808 | 120 s | 506 s | 5.1 s |
| C only | 0 | 15 s | 56 s | 0.56 s |

On R/C extraction the 21 runs of today's sign-off (seven wake runs and
fourteen cycling runs) would cost about 132 CPU-min, over the 100 CPU-min of
the architecture's budget table and over an hour of wall time on 2 cores.
The configuration therefore judges the ringamp on C-only extraction, which
costs about 15 CPU-min for the same runs. At tt the two extractions agree
closely; the table below compares them on the same layout.

| Figure at tt | R/C | C only |
|--------------|----:|-------:|
| Wake bench settle_err_mv | -11.69 | -11.45 |
| Wake bench cm_mv | -9.30 | -13.69 |
| Wake bench hold_error_mv | 3.22 | 3.21 |
| Cycling bench ocm_drift_mv from 0 V | 3.23 | 5.30 |

The compact layout of the next repair must bring R/C extraction within the
budget, and the configuration returns to `parasitics = "rc"` for the
ringamp then.

## 3. Runs of a whole sign-off

The table below counts the simulations of one `signoff run` from the locked
specification table, with the faults of the architecture's sign-off section,
once the MDAC is built. A bench run prints every figure of its bench, so
rows that share a bench share its runs. A row with `samples` runs at the
typical corner only (signoff 1.6c). The cost per run is the architecture's
budget.

| Item | Runs | Basis | CPU per run | CPU |
|------|------|-------|-------------|-----|
| residue (sdr, settling, current, sdr_stretch) | 7 | seven corners | 120 s budget | 14 min |
| residue_fft (thd_fft) | 1 | tt | 120 s budget | 2 min |
| sleep (leakage at 27 C) | 7 | seven corners at 27 C | 15 s estimate | 2 min |
| sleep (leakage_hot) | 1 | ff_hot | 15 s estimate | 0.3 min |
| cycling (drift) | 14 | seven corners, two B1 starts | 90 s budget | 21 min |
| offset | 40 | 40 samples at tt | 15 s budget | 10 min |
| bootsw_thd and bootsw_ron | 14 | seven corners each | 20 s estimate | 5 min |
| fault dead_zone_small (spec:sdr) | 7 | residue at seven corners | 120 s budget | 14 min |
| fault c_small_open_drift (spec:drift) | 14 | cycling at seven corners | 90 s budget | 21 min |
| faults c_small_open, bootstrap_cap_short (lvs) | 0 | extraction only | - | - |
| fault ktc_units (own test) | 0 | no simulation | - | - |
| Total | 105 | | | 89 min |

At the measured cost of section 2 the per-run budgets hold only on C-only
extraction, and then only for the ringamp alone. A residue run of 72
conversions would take about 6 CPU-min on R/C extraction and 40 CPU-s on C
only, before the MDAC's switches and capacitors are added. The two faults
that rerun a whole row would cost about 160 CPU-min on R/C extraction. Whether
the MDAC's long benches run on C-only extraction, fewer warm-up cycles or
more cores is decided with the residue bench in step 3.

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

The repair's sign-off simulates the wake bench at seven corners and the
cycling bench at seven corners from both rails, on C-only extraction, and
tcltest adds about 2 CPU-min, most of it the schematic runs of the
common-mode tests.
