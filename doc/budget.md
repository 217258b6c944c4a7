# Simulation Budget

## 1. Runs of a whole sign-off

The table below counts the simulations of one `signoff run` from the locked
specification table, with the faults of the architecture's sign-off section.
A bench run prints every figure of its bench, so rows that share a bench
share its runs. A row with `samples` runs at the typical corner only: a
probe configuration with three corners and a row of three samples ran three
runs, all at tt (signoff 1.6c). The cost per run is the architecture's
budget, except where a measured figure exists.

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

Model loading is part of each run's cost. The 105 runs load the models 105
times.

## 2. Against the budget

The count gives 89 CPU minutes against the 80 of the architecture's budget
table, before tcltest, if the per-run budgets hold. The two faults that
rerun a whole row cost 35 of them.

The per-run budgets do not hold. The ringamp alone costs about 10 CPU
seconds per simulated 40 ns conversion on its R/C-extracted netlist (First
Look at the Ringamp, section 4). The table below puts that figure into the
two long benches, the ringamp alone, before the MDAC's switches and
capacitors are added.

| Bench | Conversions per run | CPU per run | Runs, faults included | CPU |
|-------|--------------------:|------------:|----------------------:|----:|
| residue | 72 | 12 min | 15 | 180 min |
| cycling | 100 | 17 min | 28 | 467 min |

A whole sign-off on R/C-extracted netlists would thus take over ten CPU
hours, against 80 minutes. The cost is in the resistors: the same bench on
the capacitance-only extraction (`parasitics = "c"`) took 1.6 s in place of
15 s at tt and gave a `step_mv` of 19.8 in place of 18.7 (a probe copy of
the configuration, 2026-12-19, commit c34a8bd). Whether the long benches run
on "c" extraction, fewer conversions or more cores is decided with the
residue bench in step 3; until then the overrun stands in the reasons of the
residue, drift and fault rows of `signoff/pending`.

## 3. Wall time of CI

The table below gives the wall time of `.ci/run` on a clean clone with an
empty HOME, run on 2026-12-19 at commit 526d0c5 on this machine. The 2-core
run was held to two cores with `taskset -c 0,1`.

| Cores | `.ci/run` | `make test` | CPU |
|------:|----------:|------------:|----:|
| 8 | 32 s | 28 s | 2 min 22 s |
| 2 | 72 s | 68 s | 2 min 4 s |

Its sign-off simulates only the wake bench, seven extracted runs for the
stretch row `next_stage_hold`.
