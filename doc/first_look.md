# First Look at the Ringamp

## 1. Wake bench

The wake bench `ringamp_wake` places the ringamp in a flip-around gain-of-2
loop and runs it through whole conversions, waking it from power-down in
each. `leerin size` writes it as an xschem schematic and netlists it, and
`signoff sim` runs it on the schematic or on the extracted netlist. No row
of the specification reads it, but the own stretch rows `next_stage_hold`
and `ringamp_step` hold two of its figures (sections 3 and 6).

Each side has Cs = Cf = 200 fF and a switched copy of the next stage, a
200 fF capacitor that is reset to its previous level and then connects to
the output. The sources, switches and capacitors of the bench are ideal.
B1 and VB1REF are preset with `.ic`, without `uic`, to the values of the
sizing report, and the outputs and the next stage start at VCM.

The bench runs 27 conversions. The first 25 amplify a zero input against a
next stage that starts from -0.4 V, the opposite full-scale level, so that
B1 settles. The 26th, the late conversion, amplifies a differential 0.2 V,
whose ideal output is 0.4 V, against a next stage at that same level, a
full-scale step, and its next stage opens after power-down. The 27th, the
early conversion, takes the opposite step, and its next stage opens before
power-down, as in warm-up.

The table below gives the timing within each 40 ns period at 25 MS/s. The
amplify phase runs from wake-up to power-down.

| Event | Time in the period |
|-------|-------------------:|
| X to VCM, bottom plates of Cs and Cf to the input | 0 ns |
| Next stage to its previous level | 0.5 ns |
| X released | 15 ns |
| Input switches open | 15.5 ns |
| Bottom plates to VCM | 16 ns |
| Wake-up, EN and VBN rise and ENB and VBP fall in 0.1 ns | 21 ns |
| Cf flips to the output | 21.05 ns |
| Next stage leaves its previous level | 23.5 ns |
| Next stage connects to the output | 24 ns |
| Next stage opens, warm-up and early conversion | 38.5 ns |
| Power-down edge starts | 39 ns |
| Next stage opens, late conversion | 39.2 ns |
| Cs leaves VCM and Cf the output | 39.5 ns |

EN, ENB, VBN and VBP are periodic PULSE sources. VBP is held at VDD in
power-down and falls to its setting at wake-up, as VBN rises from ground.
Every switch control that repeats in each period is a PULSE source too,
with edges of 50 ps. The input, the next stage's previous level and the
next stage's switch change from one conversion to another and are PWL
sources. The bench runs at a relative tolerance of 1e-4 and a print step
of 100 ps, which also caps the time step. Sections 4 and 6 give the
reasons for both.

Every bench of the project drives EN and ENB from ideal sources whose
0.1 ns edges cross together, as this one does, and the drift figures of
the project's documents hold for that drive only.

The bench prints the figures in the table below. The late conversion takes
the positive full-scale step and the early one the negative step.

| Figure | Meaning |
|--------|---------|
| `settle_err_mv` | Differential output at power-down minus the ideal 0.4 V, late conversion |
| `settle_negative_mv` | Differential output at power-down plus the ideal 0.4 V, early conversion |
| `step_mv` | Change of the differential output over the last 3 ns before power-down, late conversion |
| `step_negative_mv` | The same in the early conversion |
| `last_step_mv` | The larger magnitude of `step_mv` and `step_negative_mv` |
| `cm_mv` | Output common mode at power-down minus VCM, late conversion |
| `q_wake_pc` | Charge drawn from VDD from wake-up to power-down, late conversion |
| `held_late_mv` | Next stage's value 1 ns after power-down minus the output at power-down, late conversion |
| `held_early_mv` | The same in the early conversion |
| `hold_error_mv` | Magnitude of `held_early_mv` |

Before the reduced R/C netlist of Extraction of the Ringamp,
`last_step_mv` read the late conversion alone. Test `wake-1` holds
`step_mv`, `step_negative_mv` and `last_step_mv` to the bench's own
waveform at tt, read at 36 ns and 39 ns of each conversion.

Until commit bba01e5 the deck asked for the output of `held_early_mv` at
the opening of the next stage, but wrote the time of each measure to four
significant digits, so 1078.5 ns into the run became 1079 ns and the deck
read the output at power-down. Since bba01e5 it reads the output at
power-down by name and writes every time to the femtosecond, so the
figures of earlier runs keep the meaning of the table.

## 2. Results of the first cut

Sections 2 to 4 record the first cut, commit c34a8bd, on the wake bench it
had then, and sections 5 to 7 the settling repair that followed, on the
bench of section 1. Between the two, the common-mode repair gave the bench
its warm-up conversions and the full conversion timing (Common-Mode Path
of the Ringamp, section 3), and section 6 gives what the settling repair
changed. Commit 2b74c19 wrote the periodic controls as PULSE sources with
the edges that their PWL sources had.

The first cut's bench woke the ringamp once from power-down, in a
transient of 22 ns, and repeated the run for the early case. The outputs
and the next stage started at the previous output of -0.4 V, B1 at the
value of the first cut's sizing report, and VB1REF was a port tied to VCM.
It ran at ngspice's default tolerance. The table below gives its timing,
counted from the start of the run.

| Event | Time |
|-------|------|
| X released from VCM | 0.5 ns |
| Bottom plates from the input to VCM | 1 ns |
| Wake-up, Cf flips to the output, VBN rises from 0 V | 2 ns |
| Next stage connects | 5 ns |
| Next stage opens, early case | 19.5 ns |
| Power-down, VBN back to 0 V | 20 ns |
| Next stage opens, late case | 20.2 ns |

Its figures have the meanings of section 1 within this single wake, except
that `held_early_mv` took the output at the opening of the next stage. The
first cut printed neither `last_step_mv` nor `hold_error_mv`. Commit
88bb726 added `hold_error_mv` with this document, and the settling repair
added `last_step_mv` (section 6).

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
131 uA over a 40 ns period, within the 200 uA row. The first cut's sizing
report predicts 2.93 pC at tt from its hand formula, 1.23 times the
schematic's 2.38 pC.

A next stage that opens 0.2 ns after power-down holds up to 1.7 mV more than
the output before the edge on the schematic, and one that opens 0.5 ns
before holds within 0.12 mV of it. This is the case of review finding R12.
The configuration keeps it as the stretch row `next_stage_hold`, at most
0.1 mV of `hold_error_mv` at every corner after extraction, which `signoff
run` prints and which gates nothing. On the first cut it misses at five
corners, since the output is still moving at 19.5 ns.

## 4. Simulation cost

The table below gives the CPU time of one run of the first cut's wake
bench at tt, whose two transients simulate 44 ns in all at the print step
of section 1. Each figure is the mean of two runs of 2026-12-19 of
signoff's own deck with `/usr/bin/time` on this machine, one thread.
Loading is a run of the same deck stopped after 0.1 ns, which covers
models, netlist and operating point.

| Netlist | Whole run | Loading | Per 40 ns conversion |
|---------|----------:|--------:|---------------------:|
| schematic, 54 devices | 1.0 s | 0.9 s | 0.1 s |
| extracted, 54 devices, 2788 resistors, 1038 capacitors | 15.0 s | 4.0 s | 10 s |

Halving the print step to 50 ps moved `settle_err_mv` by 0.04 mV on the
extracted netlist at tt and took 21 s in place of 14 s. A 10 ps step, which
also caps the time step, took 93 s for the same run. The bench keeps the
step of section 1.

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
`doc/study/node_capacitance.tcl`, run of 2026-12-20 at commit 791a5d1
against a checkout of the first cut, commit c34a8bd, redrawn by its own
scripts with the inner nets labelled. Values are in fF, and the device part
is the same for both halves.

| Node | First cut, device | First cut, wiring P / N | Compact, device | Compact, wiring P / N |
|---|---:|---:|---:|---:|
| A | 41.2 | 35.5 / 35.7 | 53.4 | 18.2 / 17.2 |
| BP | 7.4 | 13.9 / 13.9 | 8.3 | 5.0 / 5.0 |
| BN | 7.4 | 12.7 / 12.6 | 8.3 | 4.6 / 4.6 |
| Output | 0.6 | 23.2 / 23.7 | 0.6 | 14.4 / 14.3 |

The compact layout halves the wiring on node A and cuts it by 60 % on the
second-stage nodes, which meet their goal of 5 fF. Node A misses its goal of
12 fF. Much of its wiring sits inside the devices: extraction counts the
drain, source and gate-contact coupling of the generator's multi-finger
devices as wiring, about 10 fF on A in a probe that extracted the stage-1
devices and the stage-2 gates alone with short stubs. The tracks and the
overlap of the A B B A inputs add the rest. The output's wiring includes
2.7 fF of coupling between the C_FB plates and B1, from the same extraction
as the table. The cell's bounding box is 4831 um2 in the sign-off run of
section 6, against 4516 um2 for the first layout at commit 195f573, and an
R/C extraction holds 2370 resistors against 3808 (Simulation Budget,
section 2).

`leerin size` carries the wiring of each node class in its source, fitted
once to this extraction: 17.7 fF on A, 4.8 fF on BP and BN, 14.4 fF on the
output, 8.0 fF on each booster gate line and 12.4 fF on each boosted node.
The boosted nodes' class and the gate lines' coupling to their clocks were
later fitted to the layout with the booster reservoirs (Common-Mode Path of
the Ringamp, section 6.3).
The test `wiring-1` extracts the layout that the tests draw and holds every
node of each class within 30 % of its value, so a change of layout that
moves the wiring fails until the model is fitted again.

The two halves couple alike to the shared nets. Each centre row is its own
mirror image, its B parts turned, and the half laid inner differs between
the pmos and nmos bands. Each core channel stacks the input tracks as X and
A of its inner half, then A and X of its outer one, so that over both
channels each A node runs beside its own X as far as its twin does. The
level beside S1 stays clear, because the inner X track there took more of
S1's swing than the outer one. The links between the tiers cross the nmos
core band beyond the inputs and jog over the rail to their places in the
path tier, where a link over one half's inputs alone had coupled EN to that
half's X. The table below gives the couplings that differed, summed over a
net's pieces, from the reduced R/C netlist of `make` at commit 4f1e503
(before) and commit 0cf3100 (after), both on 2026-12-20. Values are in fF,
P half / N half.

| Coupling | Before | After |
|---|---:|---:|
| A to its own X | 2.51 / 2.20 | 3.59 / 3.58 |
| A to the other half's X | 0.56 / 0.69 | 0.37 / 0.37 |
| A to S1 | 3.79 / 2.62 | 2.59 / 2.71 |
| X to S1 | 0.92 / 0.92 | 0.94 / 1.01 |
| X to EN | 0.61 / 0.67 | 0.20 / 0.21 |
| A, all | 18.17 / 17.19 | 18.06 / 18.08 |
| X, all | 10.72 / 10.30 | 9.72 / 9.67 |

The wake bench of the dead-zone study at VBN 0.9 V and VBP 0.3 V, run with
each netlist's ringamp in place of the study's, gives the settling errors
below in mV. Half their sum is the differential offset, which falls from
between 1.0 and 1.3 mV to between 0.2 and 0.5 mV of the other sign, while
half their difference, the shortfall of both steps, stays within 0.1 mV.
These are single ngspice runs of 2026-12-20 at the same two commits.

| Corner | settle_err_mv, before | settle_negative_mv, before | settle_err_mv, after | settle_negative_mv, after |
|---|---:|---:|---:|---:|
| ff_cold | +0.14 | +2.53 | -1.43 | +0.96 |
| tt | -0.62 | +3.28 | -2.17 | +1.77 |
| ff_hot | -2.13 | +4.20 | -3.75 | +2.79 |

## 6. Wake bench after the settling repair

The settling repair changed the sizing in four places. The diode loads of
stage 1 are longer (a width ratio of 4.5 in place of 3), which raises the
stage-1 gain from 2.7 to 3.1. Stage 2 is 1.5 times wider (fanout 6). The
dead-zone pfet MRP is 1.5 um wide with its gate on VBP at 0 V, so it
conducts at every corner and its resistance falls at fast corners, where
the native branch alone left too wide a dead zone and the output crept. The
repair also tightened the wake bench's relative tolerance to that of
section 1, because at ngspice's default a settled output still moved 0.1 to
0.15 mV in the last 3 ns from solver error alone. Halving the print step to
50 ps moved `settle_err_mv`, `last_step_mv` and `hold_error_mv` by at most
0.003 mV on the extracted netlist at tt. The wake bench now also prints
`last_step_mv`, which the own stretch row `ringamp_step` holds to at most
0.2 mV at every corner.

The table below gives the wake bench on the schematic and after C-only
extraction of the compact layout. The extracted rows come from
`signoff run signoff/mdac1p5.toml` of 2026-12-20 at commit 791a5d1, the
schematic rows from `signoff sim signoff/mdac1p5.toml ringamp_wake --corner
C --schematic` at the same commit.

| Corner | Netlist | settle_err_mv | last_step_mv | cm_mv | q_wake_pc | hold_error_mv |
|--------|---------|--------------:|-------------:|------:|----------:|--------------:|
| tt | schematic | -0.82 | 0.002 | 4.17 | 2.96 | 0.004 |
| tt | extracted | 0.18 | 1.503 | 14.96 | 3.01 | 0.309 |
| ss_cold | schematic | 6.97 | 34.262 | -10.02 | 0.89 | 1.908 |
| ss_cold | extracted | -67.17 | 69.777 | 62.21 | 1.07 | 26.557 |
| ss_hot | schematic | -0.79 | 0.064 | 1.95 | 2.72 | 0.076 |
| ss_hot | extracted | 1.60 | 1.958 | 7.24 | 2.73 | 0.639 |
| ff_cold | schematic | -0.93 | 0.000 | 6.21 | 2.92 | 0.000 |
| ff_cold | extracted | 0.38 | 0.038 | 18.17 | 3.02 | 0.007 |
| ff_hot | schematic | -1.96 | 0.027 | 10.58 | 6.91 | 0.001 |
| ff_hot | extracted | -0.74 | 0.217 | 20.96 | 6.94 | 0.027 |
| sf | schematic | -0.58 | 0.050 | 8.08 | 2.28 | 0.005 |
| sf | extracted | 7.75 | 6.827 | -19.71 | 2.43 | 4.210 |
| fs | schematic | -1.58 | 0.000 | -11.35 | 4.98 | 0.000 |
| fs | extracted | -0.72 | 0.512 | -2.65 | 5.02 | 0.056 |

On the schematic the ringamp now settles at six corners: the output moves
by at most 0.064 mV in the last 3 ns and the next stage holds within
0.076 mV. After extraction `ringamp_step` is met at ff_cold only, with
ff_hot just past the limit at 0.217 mV, and `next_stage_hold` at ff_cold,
ff_hot and fs. The worst extracted figures are at ss_cold, 69.8 mV of last
step and 26.6 mV of hold error. In the same run the cycling bench's
`ringamp_drift` is met at five corners and misses at ss_cold (71.3 mV) and
ff_hot (20.5 mV), against four misses on the first layout.

The gate-stress repair then resized the boosters and added a reservoir to
each boost node (Common-Mode Path of the Ringamp, section 6). In the
signoff run of the `.ci/run` of 2026-12-20 at commit ee74d30,
`ringamp_step` is met at ff_cold and ff_hot and misses worst at ss_cold,
98.9 mV, with 1.56 mV at tt. `next_stage_hold` misses at four corners,
worst 28.9 mV at ss_cold, and `ringamp_drift` misses at ss_cold alone,
83.9 mV from B1 at 0 V. No run separated how much of the longer ringing at
the ss corners comes from the boosters and how much from the causes of
section 7.

## 7. Misses and their causes

Three causes remain, each seen in the waveforms of probe reruns of the
extracted decks during the repair.

1. At ss and -40 C the inverter stages have almost no overdrive. The
   process fit of the sizing puts Vtn at 0.534 V and |Vtp| at 0.604 V, so
   an inverter at its trip point shares 62 mV of overdrive between its two
   devices on a 1.2 V supply. Stage 2 then moves BP and BN slowly, the
   output overshoots after the next stage connects, and the loop is still
   ringing at the end of amplify, on the schematic as well. The sizing's
   speed model first left out ringing and predicted 8.4 ns there. With the
   slow poles of node A and of BP and BN it forecasts 20.7 ns, past the
   18 ns amplify phase (`leerin size` at the defaults, commit eee4591,
   2026-12-20).
2. After extraction the halves ring in common mode at tt, ss_hot and sf
   with a period of 5 to 7 ns. BP and BN of both halves swing together
   while the differential output moves by a few millivolts. B1 adds its
   own path to the common-mode loop, through C_FB and the B1 devices, so
   the common-mode loop has more gain than each half's differential loop.
   The drain junctions, which the schematic netlist leaves out, and the
   wiring slow nodes A, BP and BN enough to turn a damped schematic into
   this ringing.
3. The dead zone comes from MOS resistors on fixed gate voltages. Its
   width follows the stage-2 current and the resistor's own strength, not
   the output devices' thresholds, so no single bias gives enough dead
   zone at the slow corners without too much at ff_hot.

The table below gives the sizing variants that were tried against these
causes, each a change of the sizing's choices with the layout redrawn and
extracted. It comes from `doc/study/settling.tcl`, run of 2026-12-20 at
commit 663084e, whose sizing and layout equal those of commit 791a5d1.
The first-stage variant restores the stage sizes and dead-zone bias of the
common-mode repair.

| Variant | Corner | last_step_mv | hold_error_mv | settle_err_mv |
|---|---|---:|---:|---:|
| sized | tt | 1.502 | 0.309 | 0.175 |
| sized | ss_cold | 69.777 | 26.557 | -67.166 |
| sized | ss_hot | 1.958 | 0.639 | 1.596 |
| sized | ff_cold | 0.038 | 0.007 | 0.384 |
| sized | ff_hot | 0.217 | 0.027 | -0.739 |
| sized | sf | 6.827 | 4.210 | 7.753 |
| sized | fs | 0.512 | 0.056 | -0.722 |
| first_stages | tt | 0.169 | 0.073 | -0.074 |
| first_stages | ss_cold | 64.233 | 11.313 | -105.710 |
| first_stages | ss_hot | 2.446 | 0.385 | -0.034 |
| first_stages | ff_cold | 0.028 | 0.022 | 0.224 |
| first_stages | ff_hot | 5.293 | 1.123 | -4.829 |
| first_stages | sf | 5.415 | 1.002 | 0.057 |
| first_stages | fs | 3.048 | 0.770 | -4.749 |
| stage2_small | tt | 4.693 | 4.061 | -1.271 |
| stage2_small | ss_cold | 37.426 | 19.430 | -185.230 |
| stage2_small | ss_hot | 5.272 | 3.655 | 6.788 |
| stage2_small | ff_cold | 3.757 | 5.804 | 2.968 |
| stage2_small | ff_hot | 0.056 | 0.051 | -0.435 |
| stage2_small | sf | 11.774 | 8.070 | 1.762 |
| stage2_small | fs | 2.947 | 0.432 | -1.096 |
| stage2_large | tt | 0.564 | 0.030 | 0.389 |
| stage2_large | ss_cold | 89.168 | 34.575 | -22.354 |
| stage2_large | ss_hot | 0.917 | 0.398 | 0.122 |
| stage2_large | ff_cold | 0.026 | 0.004 | 0.342 |
| stage2_large | ff_hot | 3.006 | 0.439 | -1.606 |
| stage2_large | sf | 5.834 | 2.586 | 6.041 |
| stage2_large | fs | 0.881 | 0.196 | -1.161 |
| resistor_small | tt | 0.882 | 0.083 | 0.348 |
| resistor_small | ss_cold | 59.413 | 21.985 | -57.056 |
| resistor_small | ss_hot | 1.680 | 0.111 | 0.698 |
| resistor_small | ff_cold | 0.022 | 0.004 | 0.402 |
| resistor_small | ff_hot | 2.621 | 0.445 | -1.839 |
| resistor_small | sf | 8.220 | 1.758 | 7.023 |
| resistor_small | fs | 1.260 | 0.279 | -1.619 |
| cm_gate_small | tt | 1.598 | 0.081 | 0.471 |
| cm_gate_small | ss_cold | 9.611 | 16.624 | -93.774 |
| cm_gate_small | ss_hot | 3.171 | 0.065 | 1.930 |
| cm_gate_small | ff_cold | 0.082 | 0.001 | 0.737 |
| cm_gate_small | ff_hot | 0.491 | 0.080 | -0.715 |
| cm_gate_small | sf | 1.686 | 2.497 | 2.239 |
| cm_gate_small | fs | 0.578 | 0.071 | -0.547 |
| feedback_small | tt | 1.153 | 0.549 | 0.101 |
| feedback_small | ss_cold | 101.760 | 38.258 | -62.292 |
| feedback_small | ss_hot | 0.586 | 1.439 | 1.888 |
| feedback_small | ff_cold | 0.216 | 0.072 | 0.404 |
| feedback_small | ff_hot | 0.051 | 0.002 | -0.701 |
| feedback_small | sf | 10.551 | 0.126 | 6.894 |
| feedback_small | fs | 0.108 | 0.014 | -0.546 |

No variant meets the rows at more than two corners. A smaller B1 gate
(`cm_gate_small`) damps the common-mode ringing most, at sf and ss_cold
above all, but it
halves the lever. In probe runs of the cycling bench from B1 at 0 V on a
copy of commit 20133fd with the same change, the drift reached 22 mV at tt
and 38 mV at ff_hot, so the sizing keeps the common-mode path of the
previous repair. Meeting `ringamp_step` after extraction needs a dead zone that
tracks the output devices' thresholds and a common-mode loop with less gain
than the differential one; both change the circuit beyond this repair.
