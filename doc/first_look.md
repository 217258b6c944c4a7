# First Look at the Ringamp

## 1. Bench

This page records the first cut, commit c34a8bd. The common-mode repair since
gave the wake bench 25 warm-up cycles and the full conversion timing, and
Common-Mode Path of the Ringamp, section 3, describes it as it is now.

The wake bench `ringamp_wake` places the ringamp in a capacitive gain-of-2
loop and wakes it from power-down. `leerin size` writes it as an xschem
schematic and netlists it, and `signoff sim` runs it on the schematic or on
the extracted netlist. It is not a row of the specification. Each side has
Cs = Cf = 200 fF, and a switched copy of the next stage (200 fF, holding the
previous output) connects 3 ns after wake-up. The input is a differential
0.2 V, so the ideal output is 0.4 V, and the previous output was -0.4 V, a
full-scale step. B1 is preset with `.ic`, without `uic`, to the value that
`size` writes. The sources, switches and capacitors of the bench are ideal.

The table below gives the bench's timing. Times are counted from the start
of the run. The ringamp wakes at 2 ns, so 18 ns of amplify end at 20 ns.

| Event | Time |
|-------|------|
| X released from VCM | 0.5 ns |
| Bottom plates from VIN to VCM | 1 ns |
| Wake-up, Cf flips to the output, VBN rises from 0 V | 2 ns |
| Next stage connects | 5 ns |
| Power-down, VBN back to 0 V | 20 ns |
| Next stage opens, late case | 20.2 ns |
| Next stage opens, early case | 19.5 ns |

The bench prints the figures in the table below.

| Figure | Meaning |
|--------|---------|
| `settle_err_mv` | Differential output at 20 ns minus the ideal 0.4 V |
| `step_mv` | Change of the differential output from 17 ns to 20 ns |
| `cm_mv` | Output common mode at 20 ns minus VCM |
| `q_wake_pc` | Charge drawn from VDD from 2 ns to 20 ns |
| `held_late_mv` | Next stage's held value minus the output at 20 ns, opening 0.2 ns after power-down |
| `held_early_mv` | The same, opening 0.5 ns before power-down |
| `hold_error_mv` | Magnitude of `held_early_mv` |

## 2. Results

All figures below come from one run, the first-look run of 2026-12-19 at
commit c34a8bd: `signoff sim signoff/mdac1p5.toml ringamp_wake --corner C`,
with `--schematic` for the schematic rows, on the design folder that `make`
builds. The extracted rows use signoff's R/C extraction of the layout.

| Corner | Netlist | settle_err_mv | step_mv | cm_mv | q_wake_pc | held_late_mv | held_early_mv |
|--------|---------|--------------:|--------:|------:|----------:|-------------:|--------------:|
| tt | schematic | -1.13 | 0.02 | 81 | 2.38 | 1.39 | -0.01 |
| ss_cold | schematic | -19.51 | -6.75 | -64 | 0.59 | 0.35 | -0.04 |
| ss_hot | schematic | -1.41 | 0.20 | 87 | 2.24 | 1.17 | 0.00 |
| ff_cold | schematic | -1.12 | -0.18 | 68 | 2.27 | 1.59 | -0.09 |
| ff_hot | schematic | -5.24 | 5.60 | 237 | 5.23 | 1.70 | 0.12 |
| sf | schematic | -0.88 | -0.14 | -64 | 1.51 | 0.76 | -0.06 |
| fs | schematic | -2.80 | 1.58 | 239 | 3.49 | 1.72 | 0.01 |
| tt | extracted | -4.20 | 18.69 | 112 | 2.45 | 1.73 | 0.16 |
| ss_cold | extracted | 103.88 | -208.76 | -94 | 0.87 | -18.31 | -2.28 |
| ss_hot | extracted | -21.19 | -35.52 | 101 | 2.30 | -0.05 | 0.01 |
| ff_cold | extracted | 0.09 | -7.64 | 100 | 2.35 | -0.62 | -0.23 |
| ff_hot | extracted | -9.52 | 16.22 | 286 | 5.08 | 0.10 | 0.15 |
| sf | extracted | 33.58 | 84.21 | -43 | 1.61 | 2.49 | 0.43 |
| fs | extracted | 4.38 | -3.87 | 289 | 3.50 | -0.89 | -0.03 |

## 3. Reading

On the schematic the ringamp settles at tt, ss_hot, ff_cold and sf, where the
output moves by 0.2 mV or less in the last 3 ns. The remaining error of about
1 mV there is the static gain error of 0.3 %, which the specification's
gain-corrected settling figure removes. It does not settle at ss_cold, ff_hot
and fs. At ff_hot and fs the output common mode is 240 mV high, because the
B1 preset comes from a square-law trip point and no common-mode loop runs in
one wake.

After extraction the ringamp settles at no corner. Wiring adds about 36 fF to
each stage-1 output A and 13 fF to each second-stage node, against 40 fF and
5 to 8 fF of device capacitance. The slower internal stages and the high
common mode leave the output still moving 19 mV in the last 3 ns at tt. The
first cut therefore misses what the MDAC needs, and the settling row stays
open until the sizes account for the wiring and the common-mode loop runs
(steps 3 to 5).

The charge per wake is 0.59 to 5.23 pC, so the ringamp alone averages 15 to
131 uA over a 40 ns period, within the 200 uA row. The sizing report predicts
2.93 pC at tt from its hand formula, 1.23 times the schematic's 2.38 pC.

A next stage that opens 0.2 ns after power-down holds up to 1.7 mV more than
the output before the edge on the schematic, and one that opens 0.5 ns
before holds within 0.12 mV of it. This is the case of review finding R12.
The configuration keeps it as the stretch row `next_stage_hold`, at most
0.1 mV of `hold_error_mv` at every corner after extraction, which `signoff
run` prints and which gates nothing. On the first cut it misses at five
corners, since the output is still moving at 19.5 ns.

## 4. Simulation cost

The table below gives the CPU time of one wake bench run at tt, which
simulates two transients of 22 ns each, 44 ns in all, with a 100 ps print
step. Each figure is the mean of two runs of signoff's own deck with
`/usr/bin/time` on this machine, one thread. Loading is a run of the same
deck stopped after 0.1 ns, which covers models, netlist and operating point.

| Netlist | Whole run | Loading | Per 40 ns conversion |
|---------|----------:|--------:|---------------------:|
| schematic, 54 devices | 1.0 s | 0.9 s | 0.1 s |
| extracted, 54 devices, 2788 resistors, 1038 capacitors | 15.0 s | 4.0 s | 10 s |

Halving the print step to 50 ps moved `settle_err_mv` by 0.04 mV on the
extracted netlist at tt and took 21 s in place of 14 s. A 10 ps step, which
also caps the time step, took 93 s for the same run. The 100 ps step stays.

A residue run of 72 conversions would thus spend about 12 CPU minutes in the
ringamp alone, six times the 120 s that the architecture's budget table
allows for a whole residue run. Simulation Budget, section 2, carries this
into the count of a sign-off run.

## 5. Compact layout

The settling repair redrew the ringamp in two tiers. The core tier holds an
nmos band, a routing channel and a pmos band. The input devices sit at the
centre, each split into two equal parts laid A B B A between the halves, and
each half's three stages run outward from them, mirrored about the centre
line, with a dummy at every row end. The common-mode path (C_SMALL switches,
boosters, replica, trip reference, amplifier and sample switch) forms a
second tier below the core, whose nmos band shares the core's VSS rail. Only
B1, the outputs, EN, ENB and S1 cross between the tiers. The MIM capacitors
sit below the path tier, and the substrate guard ring surrounds the whole
cell. Every port, B1, VB1REF, the A, BP and BN nodes and the booster nodes
are labelled on metal in the top cell.

The table below gives the capacitance of each inner node of the first cut
and of the compact layout, split into device and wiring parts. The device
part is the sizing's hand estimate, gates in saturation and drain junctions.
The wiring part is the sum of every capacitor on the node in a C-only
extraction by Magic, coupling to other nets included. The table comes from
`doc/study/node_capacitance.tcl`, @@RUN_NODES@@.

@@TABLE_NODES@@

@@READ_NODES@@

## 6. Wake bench after the settling repair

@@SECTION_WAKE@@

## 7. Misses and their causes

@@SECTION_MISSES@@
