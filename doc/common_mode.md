# Common-Mode Path of the Ringamp

## 1. Function

B1 is the floating gate node of the common-mode devices MCP and MCN in both
halves of the first stage. Each half's feedback through Cf pins its X to
that half's trip point, so B1 moves the output common mode only by shifting
the trip point, and the output moves by that shift over beta. The lever L =
-dVout,cm/dB1 lies between 1 and 2. The B1 that centres the output, B1*,
moves by about 450 mV across the seven corners, and no DC path reaches B1.

The repair sets VB1REF inside the cell from a replica of one first-stage
half, so that the C_SMALL loop ties B1 to the B1* of the corner rather than
to VCM. The table below lists the parts of the common-mode path. Every part
is made from VDD, VCM, EN and ENB; VB1REF is no longer a port.

| Part | Devices | Runs in | Purpose |
|------|---------|---------|---------|
| C_FB | one MIM per side, B1 to the output | always | Fast loop: couples each cycle's common-mode step onto B1 |
| C_SMALL | one MIM per side, CT to CB | once a cycle | Slow loop: samples VB1REF minus VCM in power-down, shares it with B1 and the output in amplify |
| C_SMALL switches | four transmission gates per side | amplify or power-down | Boosted nfet gates for mid-rail levels, a pfet beside each for the upper levels |
| Gate boosters | two per side: booster MIM, reservoir MIM, precharge pfet, pfet and nfet driver | both phases | Lift the nfet gate lines GATEA and GATES above VDD |
| Replica | quarter of a first-stage half with its input at VCM | amplify | Gives the B1 that puts its node A on the stage-2 trip point |
| Trip reference | self-biased inverter, half of stage 2 | amplify | Gives the stage-2 trip point |
| Replica amplifier | five-transistor amplifier with a cascode on EN | amplify | Drives VB1LIVE until the replica's node A meets the trip point |
| Sample switch and C_HOLD | transmission gate, MIM to VSS | closes in amplify | Holds VB1REF through power-down |

The replica, its reference and its amplifier have footers on EN, so they
draw no current in power-down. On the falling EN the sample switch, which
passes a mid-rail level, turns off early in the edge, and the footers, whose
sources sit at ground, turn off late, so C_HOLD is cut off before the
replica powers down.

## 2. Loop model

In steady state C_SMALL transfers no charge, so B1 minus the output common
mode equals VB1REF minus VCM, plus an offset from the charge that the
switches leave on B1 each cycle. With the lever L this gives the fixed point

    B1 = (VB1REF + L B1* + offset) / (1 + L)
    Vout,cm - VCM = -L (B1 - B1*)

so a replica error VB1REF - B1* reaches the output reduced by L/(1+L). Each
power cycle leaves a share of the common-mode error

    rho = C_a / (C_a + 2 C_SMALL h s),   C_a = C_gate / (1 + L) + 2 C_FB

where C_gate is the gate capacitance of MCP and MCN on B1, h the share of
the sample that survives sharing with C_HOLD, and s the share that the
switches settle in both phases. The number of cycles to bring an error e
below 1 mV is ln(e / 1 mV) / ln(1 / rho). `leerin size` evaluates these at
tt with square-law devices and lists the results in its report (section 3);
it sizes C_SMALL for rho = 0.75.

The tests of `tests/cmloop.test` hold the model to ngspice on the schematic
at tt, and tcltest prints the figures of the table below. They come from
the tcltest of the `.ci/run` of 2026-12-20 at commit ee74d30.

| Quantity | Hand model | ngspice |
|----------|-----------:|--------:|
| Lever, B1 forced by a source 25 mV either side | 1.27 | 1.46 |
| Cycles to within 1 mV of the output from 50 mV off | 15 | 15 |
| B1 with VB1REF forced 60 mV below B1* | 0.639 V | 0.641 V |
| B1 with VB1REF forced at B1* | 0.666 V | 0.666 V |
| B1 with VB1REF forced 60 mV above B1* | 0.692 V | 0.690 V |
| Output common mode with VB1REF forced 60 mV below B1* | +33.2 mV | +36.3 mV |
| Output common mode with VB1REF forced 60 mV above B1* | -34.0 mV | -36.6 mV |

The model uses the B1* that the forced runs find, 0.666 V. The square-law
B1* of the sizing report is 65 mV lower, because it leaves out the kick that
wake-up gives node X and the dead zone of stage 2. The lever by ngspice
lies 15 % above the hand model, within the factor of 1.5 that test
`cmloop-2` allows. At commit 01cc5b7, on the first repair's sizes, the two
were 1.28 and 1.26.

## 3. Benches

Both benches put the ringamp in the flip-around loop of the first-look wake
bench, with Cs = Cf = 200 fF per side and the ideal switched copy of the
next stage, and run whole conversions with the split of the architecture's
timing table. The table below gives the events within each 40 ns period.

| Event | Time in the period |
|-------|-------------------:|
| Sampling starts, X at VCM, bottom plates at VIN, next stage reset to its previous level | 0 ns |
| X released | 15 ns |
| Input switches open | 15.5 ns |
| Bottom plates to VCM | 16 ns |
| Wake-up, Cf flips to the output | 21 ns |
| Next stage connects | 24 ns |
| Next stage opens | 38.5 ns |
| Power-down | 39 ns |

The cycling bench `ringamp_cycling` runs 100 conversions at mid-scale, with
the next stage holding a full-scale opposite level each time. B1 starts at
0 V or at 1.2 V through `.ic`, without `uic`, as signoff's `at` sets it.
The bench prints `ocm_drift_mv`, the largest distance of the output common
mode from VCM at power-down over cycles 91 to 100. It divides that figure
by a flag that v(B1) just after the start lies within 50 mV of the preset,
so a preset that did not take voids the run (test `cmloop-7`).

The wake bench `ringamp_wake` presets B1 and VB1REF to the values of the
sizing report, runs 25 warm-up conversions at mid-scale, then a full-scale
step read with the next stage opening 0.2 ns after power-down and the
opposite step with it opening 0.5 ns before. It prints the first-look
figures from those two conversions.

## 4. First cut and repair on the schematic

The table below compares the first cut, commit 2e5a335, with the repair,
commit f5b5729, at the seven corners on the schematic netlist, with EN and
ENB from ideal 0.1 ns edges that cross together (First Look at the
Ringamp, section 1). It comes from `doc/study/common_mode.tcl`, run of
2026-12-19, which runs the repair's cycling bench around both cells; the
first cut keeps VB1REF tied to VCM. B1* and the lever come from two
6-cycle runs with B1 forced 25 mV either side of where the free run
settles. The cell and the cycling bench of commit f5b5729
are those of commit 01cc5b7, which corrected only the sign of the injection
offset in the hand model and so moved the wake bench's B1 preset by 1.6 mV.
The replica current is the mean supply current of the replica's pfets over
the last amplify phase.

| Corner | Design | B1* (V) | Lever | VB1REF (V) | B1 after 100 cycles (V) | Output CM error (mV) | Worst of cycles 91 to 100, from 0 V / 1.2 V (mV) | Cycles to 1 mV, 50 mV off / from 0 V | Replica current (uA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | first cut | 0.645 | 1.10 | 0.600 | 0.623 | 25.7 | 25.7 / 25.7 | 6 / 40 | 0 |
| tt | repair | 0.647 | 1.26 | 0.660 | 0.655 | -8.6 | 8.6 / 8.6 | 15 / 28 | 21.9 |
| ss_cold | first cut | 0.435 | 1.39 | 0.600 | 0.497 | -109.2 | 109.2 / 111.9 | 52 / 89 | 0 |
| ss_cold | repair | 0.446 | 1.74 | 0.469 | 0.471 | -2.7 | 2.7 / 2.7 | 18 / 25 | 6.5 |
| ss_hot | first cut | 0.660 | 1.06 | 0.600 | 0.630 | 32.8 | 32.8 / 32.8 | 12 / 38 | 0 |
| ss_hot | repair | 0.661 | 1.23 | 0.678 | 0.670 | -9.5 | 9.5 / 9.5 | 17 / 30 | 18.5 |
| ff_cold | first cut | 0.624 | 1.15 | 0.600 | 0.613 | 14.8 | 14.8 / 14.8 | 6 / 44 | 0 |
| ff_cold | repair | 0.626 | 1.30 | 0.636 | 0.634 | -7.4 | 7.4 / 7.4 | 14 / 28 | 23.6 |
| ff_hot | first cut | 0.840 | 1.22 | 0.600 | 0.726 | 140.6 | 140.6 / 140.6 | 23 / 46 | 0 |
| ff_hot | repair | 0.833 | 1.50 | 0.813 | 0.826 | 11.7 | 11.7 / 11.7 | 20 / 29 | 50.2 |
| sf | first cut | 0.393 | 0.92 | 0.600 | 0.504 | -102.1 | 102.1 / 102.1 | 24 / 40 | 0 |
| sf | repair | 0.398 | 1.01 | 0.413 | 0.410 | -12.0 | 12.0 / 12.0 | 17 / 21 | 17.3 |
| fs | first cut | 0.856 | 1.33 | 0.600 | 0.741 | 154.2 | 154.2 / 154.2 | 26 / 42 | 0 |
| fs | repair | 0.841 | 1.87 | 0.857 | 0.847 | -9.6 | 9.6 / 9.6 | 21 / 28 | 33.3 |

On the schematic the repair holds the output common mode within 20 mV of VCM
at every corner from both rails, against up to 154 mV for the first cut. The
replica tracks B1* within 23 mV at ss_cold and within 20 mV at the other
corners, near the design target of 20 mV. The loop converges within 30
cycles from either rail, where the first cut's slow switches needed up to
89. B1 settles within 13 mV of VB1REF, and the output errors lean negative
at six corners of seven. The levers of 1.0 to 1.9 leave 50 % to 65 % of a
replica error at the output.

The wake bench starts from the sizing report's B1 and settles it in its 25
warm-up cycles. The table below gives its output common mode, `cm_mv`, and
`settle_err_mv` on the schematic, from `signoff sim` of the wake bench, run
of 2026-12-19 at commit 3ee35b4.

| Corner | cm_mv | settle_err_mv |
|--------|------:|--------------:|
| tt | 4.3 | -1.31 |
| ss_cold | -0.4 | -18.38 |
| ss_hot | 2.4 | -1.46 |
| ff_cold | 6.2 | -1.07 |
| ff_hot | 14.5 | -5.24 |
| sf | 6.1 | -0.78 |
| fs | -10.0 | -5.27 |

The output common mode stays within 20 mV of VCM at every corner. The
output stage keeps the first cut's sizes, so the settling error at ss_cold,
ff_hot and fs remains for the next repair.

The replica's footer width and trip reference were chosen with 30-cycle runs
from B1* at the seven corners; the pair kept leaves the largest error at
ff_hot and sf, which move in opposite directions with the footer.

## 5. After extraction

The table below gives `ocm_drift_mv` of the signoff run of 2026-12-19 at
commit f5b5729, on C-only extraction of the first layout (Simulation Budget,
section 2), with EN and ENB from ideal 0.1 ns edges that cross together.
The sign comes from the same deck started at B1 = 0.6 V, which settles to
the same output.

| Corner | From 0 V (mV) | From 1.2 V (mV) | Sign | B1 minus VB1REF (mV) |
|--------|--------------:|----------------:|-----:|---------------------:|
| tt | 5.30 | 5.30 | - | +44.9 |
| ss_cold | 9.93 | 9.93 | - | +34.9 |
| ss_hot | 45.22 | 45.22 | - | +19.8 |
| ff_cold | 26.19 | 26.19 | - | +34.8 |
| ff_hot | 21.79 | 21.79 | - | +43.7 |
| sf | 5.98 | 5.98 | + | +62.5 |
| fs | 46.97 | 46.97 | - | +14.1 |

The loop still converges from both rails at every corner, but the row of at
most 20 mV misses at ss_hot, ff_cold, ff_hot and fs, with the worst at fs.
Most of the miss comes from the layout. On the schematic B1 settles within
13 mV of VB1REF; after extraction it sits 14 to 63 mV above it, so the
layout adds charge to B1 each cycle. One probe on the extracted deck located
part of that charge, and a second mechanism is likely:

- Removing the 25 fF of wiring capacitance between the clock and booster
  lines (EN, ENB, GATEA, GATES and the boosted nodes) and the nodes B1, CT,
  CB and VB1REF moved the output common mode by +16 mV at tt, +28 mV at
  ff_cold, +14 mV at ff_hot, +16 mV at fs, +3 mV at ss_hot, +6 mV at sf and
  +8 mV at ss_cold.
- B1 carries 52 fF of wiring capacitance, 11 fF of it to the A nodes and
  9 fF to the outputs, nets that swing between power-down and amplify. Such
  a kick reaches B1 while CT shares it in amplify, and the share on CT is
  lost when CT returns to VB1REF. This mechanism was not probed on its own.

The compact layout keeps B1's tracks and jumpers apart from the clock and
booster lines and from the A nodes. First Look at the Ringamp, section 6,
gives the drift on it. The row stays a stretch row until it is met on the
extracted ringamp.

## 6. Gate boosters

### 6.1 Operation

Each half has two boosters. One lifts GATEA, which closes the C_SMALL
switches of amplify, and the other GATES, which closes those of power-down.
The table below lists the devices of the GATEA booster of one half; the
GATES booster swaps EN and ENB.

| Device | Between | Gate | W / L (um) | Purpose |
|--------|---------|------|------------|---------|
| CBOOSTA | BOOSTA and EN | | 5.75 / 5.75 | Lifts the boost node as EN rises |
| CRESA | BOOSTA and VSS | | 5.75 / 9.15 | Holds the boost node's peak down until the line shares it |
| MBOOSTA | VDD and BOOSTA | GATEA | 0.42 / 0.5 | Precharges the boost node while the line is low |
| MDRIVEAP | BOOSTA and GATEA, in BOOSTA's n-well | ENB | 0.84 / 1 | Passes the boost to the line; stands off the line in sleep |
| MDRIVEAN | GATEA and VSS | ENB | 0.42 / 0.15 | Holds the line low in power-down |

At the wake edge EN lifts BOOSTA from VDD while the line is still low. The
driver's L of 1 um, which the sleep rule sets, makes it share the node
with the line over a few tenths of a nanosecond, longer than the 0.1 ns
edge. The boost node therefore first rises alone:

    V_peak = VDD (2 C_b + C_n) / (C_b + C_n + C_gs)

where C_b is the booster capacitor, C_n the reservoir with the devices and
wiring on the node, and C_gs the driver's gate-source capacitance in
saturation, 2/3 Cox W L, through which the falling ENB pulls on the node.
ENB also reaches the line through the pull-down's gate, the overlaps and
the wiring, so the line dips below ground by VDD C_clock / C_line while the
pull-down lets go. The precharge pfet, its gate on the line and its source
and body on the boost node, then carries the largest voltage of any
boosted device, the peak plus the dip. Once shared, the line settles at

    V_line = (VDD (2 C_b + C_n) + C_ch Vtp) / (C_b + C_n + C_line + C_ch)

where C_ch, Cox W L, is the driver's channel, which holds its charge with
its gate at ground.

### 6.2 Sizing

The sizing puts the line at 1.5 V with wiring at the kit's nominal MIM,
where the C_SMALL switches meet their time constant at ss and -40 C, and
adds the reservoir so that the peak plus the dip stays within the 1.8 V
rating less 0.1 V at the high MIM corner. There the kit raises the area
density by 11.5 % and grows each side by 245 nm instead of 150 nm; the ss
corners of the sign-off use it. The reservoir takes the booster's width and
sits under it in the layout's capacitor row, joined plate to plate on
metal4. The pull-downs take the shortest L, so that their gate ties the
line to ENB with under a third of its share at the former 0.5 um. The
precharge pfets take half their former L, which halves their gate on the
line and restores the larger node within the shorter phase. Neither needs
the long L of the sleep rule, and the sleep-path check of `leerin size`
passes.

The table below gives the sizing report's figures at commit 5d621d5.

| Quantity | Value |
|----------|------:|
| Booster capacitor, nominal MIM | 69.6 fF |
| Reservoir capacitor, nominal MIM | 109.7 fF |
| Line, with wiring | 1.500 V |
| Line at the high MIM corner | 1.519 V |
| Line on the schematic, without wiring | 1.594 V |
| Line's highest at the high MIM corner, with the clock's kick at the end of its phase | 1.624 V |
| Boost node's peak, with wiring | 1.582 V |
| Dip of the line | 105 mV |
| Peak plus dip at the high MIM corner | 1.698 V |
| The same on the schematic | 1.833 V |
| C_SMALL time constant at ss and -40 C, output-side pfets 1.02 um | 3.96 ns |
| Precharge time constant at ss and -40 C | 5.10 ns |
| Boost node short of VDD after the shorter phase | 2.4 mV |

The boosters of commit 2b74c19, sized for 1.6 V, left 2.21 ns with minimum
output-side pfets; the lower level widens those pfets, whose charge does
not reach B1. The cell grows from 76.99 by 62.29 um to 83.39 by 73.84 um,
6197 um2 against 4831 um2 in the sign-off run of the table in section 6.4.

A wider driver does not hold the peak down. The table below gives one
booster with the sizes and wiring allowances of commit 2b74c19,
`doc/probes/booster_cell.spice` with its `.param` line set to those sizes
and the reservoir removed, run of 2026-12-20 at commit 5d621d5. The line
dips through the wide driver's gate, and its 34 fF channel takes its charge
from the node and the line alike.

| Corner | Driver W (um) | Boost node's peak (V) | Line late in amplify (V) | Line's dip (mV) | Largest voltage, node to line (V) |
|--------|---:|---:|---:|---:|---:|
| tt | 0.84 | 1.908 | 1.563 | 45 | 1.907 |
| tt | 4 | 1.562 | 1.290 | 289 | 1.837 |
| ss_cold | 0.84 | 1.969 | 1.663 | 14 | 1.939 |
| ss_cold | 4 | 1.658 | 1.413 | 229 | 1.868 |

### 6.3 Allowances

The device allowances come from the schematic at tt. `doc/probes/booster_fit.tcl`
on the design of commit 5d621d5, run of 2026-12-20, read 1.625 V on
BOOSTAP at the end of a wake edge and 1.596 V on GATEAP late in amplify,
which leave -0.8 fF on the node besides the reservoir and the driver's
gate, taken as none, and 1.65 fF on the line besides the two switch
gates. The wiring allowances come from the C-only extraction of the layout of
commit d68ec68, which commit 5d621d5 leaves unchanged, as test `wiring-1`
reads it. The boost nodes carry 20.0 fF (GATEA
boosters) and 19.1 fF (GATES boosters) of wiring, and each line couples to
the clock that falls as it boosts by 0.38 to 0.40 fF (GATEA) and 0.58 fF
(GATES) more than to the one that rises.

### 6.4 After extraction

The table below gives the largest voltage from gate to drain, source or
body of any device on a boosted net, over the wake and cycling benches, on
the C-only extracted ringamp. It comes from signoff's decks of `signoff run
signoff/mdac1p5.toml`, rerun with read-outs added by `tclsh
doc/probes/booster_stress.tcl build/signoff/mdac1p5/spec OUT`, runs of
2026-12-20 at commit 2b74c19 (before) and d68ec68 (after). The line is the
highest of the four late in the phase that boosts it, in the wake bench.

| Corner | Largest before (V) | Largest after (V) | Device after | Line before (V) | Line after (V) | Boost node's highest after (V) |
|--------|---:|---:|---|---:|---:|---:|
| tt | 1.938 | 1.698 | MBOOSTS, gate to boost node | 1.600 | 1.504 | 1.602 |
| ss_cold | 1.998 | 1.683 | MBOOSTS, gate to boost node | 1.699 | 1.530 | 1.614 |
| ss_hot | 1.991 | 1.705 | MBOOSTS, gate to boost node | 1.670 | 1.520 | 1.612 |
| ff_cold | 1.876 | 1.679 | MBOOSTS, gate to boost node | 1.525 | 1.483 | 1.589 |
| ff_hot | 1.875 | 1.694 | MBOOSTS, gate to boost node | 1.494 | 1.473 | 1.587 |
| sf | 1.953 | 1.706 | MBOOSTS, gate to boost node | 1.620 | 1.507 | 1.605 |
| fs | 1.923 | 1.688 | MBOOSTS, gate to boost node | 1.578 | 1.499 | 1.599 |

Before, the driver on ENB carried the largest voltage, the boost node's
peak against its gate. After, every device stays at or under 1.706 V,
within 8 mV of the sizing's figure for the high MIM corner, and the worst
is a GATES precharge pfet, whose line couples most to its falling clock.
The lines stay within 1.674 V at any instant; they rise above their level
at the end of their phase, when the rising clock reaches them before their
pull-down does.

The table below gives the ringamp's stretch rows before and after, from the
same sign-off runs. The next stage's hold error and the step are wake-bench
figures, and the drift is the cycling bench's from 0 V.

| Corner | last_step_mv before | after | hold_error_mv before | after | ocm_drift_mv before | after |
|--------|---:|---:|---:|---:|---:|---:|
| tt | 1.50 | 1.56 | 0.309 | 0.458 | 14.87 | 13.65 |
| ss_cold | 69.78 | 98.87 | 26.56 | 28.91 | 71.45 | 83.87 |
| ss_hot | 1.96 | 3.03 | 0.639 | 1.153 | 16.16 | 15.12 |
| ff_cold | 0.038 | 0.004 | 0.0066 | 0.033 | 17.76 | 15.39 |
| ff_hot | 0.217 | 0.190 | 0.0265 | 0.0218 | 20.48 | 19.32 |
| sf | 6.83 | 5.93 | 4.21 | 3.65 | 5.79 | 11.77 |
| fs | 0.512 | 0.430 | 0.0564 | 0.0441 | 3.40 | 2.87 |

The step row is now met at ff_hot as well as ff_cold. The ss corners ring
longer, ss_cold by 29 mV more in the last 3 ns; the ringing there is the open
settling repair (First Look at the Ringamp, section 7), and no run here
separates the booster change's share of it. The drift row now misses at
ss_cold only.

The schematic has no wiring, so its lines carry under 3 fF besides their
devices, and the clocks kick them further at both ends of their phase. The
table below gives the same read-outs on the schematic wake bench, `tclsh
doc/probes/booster_stress.tcl -schematic build/ra1 OUT`, run of 2026-12-20
at commit 5d621d5.

| Corner | Largest (V) | Device | Line's highest (V) | Line late in its phase (V) | Boost node's highest (V) |
|--------|---:|---|---:|---:|---:|
| tt | 1.842 | MBOOSTA, gate to boost node | 1.829 | 1.596 | 1.625 |
| ss_cold | 1.843 | MSRN, gate to body | 1.843 | 1.612 | 1.636 |
| ss_hot | 1.890 | MBOOSTA, gate to boost node | 1.851 | 1.606 | 1.633 |
| ff_cold | 1.803 | MSRN, gate to body | 1.803 | 1.584 | 1.615 |
| ff_hot | 1.815 | MSRN, gate to body | 1.815 | 1.576 | 1.613 |
| sf | 1.851 | MBOOSTA, gate to boost node | 1.808 | 1.601 | 1.629 |
| fs | 1.849 | MSBN, gate to body | 1.849 | 1.589 | 1.621 |

The boost nodes stay as on the extracted ringamp, but without the lines'
wiring the largest voltage passes 1.8 V at every corner, against the
sizing's 1.833 V for the dip alone. The extracted ringamp is the one
signed off, and its lines always carry their wiring.

Since commit 43e377c the wake and cycling benches print the same figure as
`gate_stress_v`, and the gating rows `ringamp_gate_stress` and
`ringamp_gate_stress_cycling` hold it to at most 1.8 V at every corner. In
the signoff run of the `.ci/run` of 2026-12-20 at commit ee74d30 the wake
bench gave the probe's figures after the change to the millivolt, worst
1.706 V at sf, and the cycling bench at most 1.705 V, at sf from B1 at
1.2 V.

### 6.5 Leakage

The drivers keep their width, so the sleep path through them is unchanged.
The table below gives single-device runs of `doc/probes/booster_leakage.spice`
at 27 C, run of 2026-12-20 at commit 5d621d5, each device with the bias it
holds in sleep (drivers and pull-downs) or while boosted (precharge pfets).

| Device, W / L in um | Bias | ff (nA) | fs (nA) |
|---------------------|------|---:|---:|
| Driver on ENB, 0.84 / 1 | 1.2 V across, VGS 0 | 0.232 | 1.150 |
| Driver on ENB, 4 / 1 | 1.2 V across, VGS 0 | 0.283 | 1.325 |
| Pull-down, 0.42 / 0.15 | 1.55 V across, VGS 0 | 0.0062 | 0.0016 |
| Pull-down, 0.42 / 0.5 | 1.55 V across, VGS 0 | 0.0025 | 0.0016 |
| Precharge pfet, 0.42 / 0.5 | 0.35 V across, VGS 0 | 0.764 | 4.144 |
| Precharge pfet, 0.42 / 1 | 0.35 V across, VGS 0 | 0.071 | 0.353 |

Two 4 um drivers would have added 0.10 nA at ff and 0.35 nA at fs; the
wider device sits in a bin of higher threshold, so its leakage grows far
less than its width. The shorter pull-downs add under 0.01 nA. The
precharge pfets leak from the boosted node into VDD, not to ground, so
they add no sleep current; at ff and 85 C the same run gives 9.7 nA, which
droops a line by under 1 mV over an 18 ns phase, and in a long sleep GATES
falls towards VDD about ten times sooner than with L of 1 um.

## 7. Currents, power-down, offset and noise

The replica runs only in amplify. Its current is the replica column of the
table of section 4, from the study run of 2026-12-19 on the repair of
commit f5b5729 (`tclsh doc/study/common_mode.tcl run` at each corner, then
`table`). That column sums the pfets of the replica, its trip reference and
its amplifier over the last amplify phase of a 100-cycle run from B1 at
0 V. The sizing report of commit f5b5729 estimates 21.7 uA at tt from the
square law, against 21.9 uA in the study run. At ff_hot the replica draws
50 uA during amplify in the same run, about 23 uA averaged over the period.
With the sizes of the settling repair the sizing report of commit 2b74c19
estimates 24.55 uA at tt, and the study has not been rerun on those sizes.

The table below gives the supply current after one wake-up and 300 ns of
power-down at 27 C, from the study run of section 4. The booster and
replica columns are the currents of their pfets on VDD; every other path of
the repair is the first cut's.

| Corner at 27 C | First cut (nA) | Repair (nA) | Repair, boosters (nA) | Repair, replica (nA) |
|---|---|---|---|---|
| ff | 4.46 | 6.90 | 0.648 | 1.530 |
| fs | 19.24 | 24.92 | 3.175 | 2.482 |

The repair adds about 2.4 nA at ff and 5.7 nA at fs, within the 50 nA of the
leakage row. The sleep-path check of `leerin size` passes: every path from
VDD to VSS in power-down crosses an nfet on EN or a pfet of L = 1 um on ENB.

The change adds no differential offset or noise to first order: both halves'
C_SMALL plates on the CT side meet on B1, and the plates on the CB side meet
the driven outputs, so only the common mode sees their charge. The common
mode does see two new terms, which a hand calculation estimates and no run
has simulated. The mismatch of the replica, its trip reference and its
amplifier's input pair gives about 11 mV rms on VB1REF, from the Pelgrom
constant of 6.6 mV.um for a trip point and an assumed 5 mV.um for a
threshold, so about 6 mV rms on the output common mode. The kT/C noise of
C_SMALL on B1 is about 0.2 mV rms, or 0.1 mV rms at the output. The offset
bench of step 5 measures the mismatch term; widening the replica amplifier's
input pair would cut it.

## 8. Open items

The table below lists what this repair leaves open and where it is tracked.

| Item | Tracked by |
|------|------------|
| Drift row missed after extraction, now at ss_cold and ff_hot | stretch row `ringamp_drift`; `mdac1p5:spec:drift`; First Look at the Ringamp, section 6 |
| Boosted devices pass 1.8 V on the schematic, which has no wiring | this page, section 6.4 |
| A booster figure in the benches, so that signoff holds the 1.8 V rating | this page, section 6.4 |
| Ringamp judged on C-only extraction, closed: every cell is now judged on the reduced R/C netlist | Extraction of the Ringamp; Simulation Budget, section 2 |
| C_SMALL and C_FB load each output, and the output stage is not resized for them | sizing report, section 3 |
| VBN and VBP still come from ports until the charge-sharing DACs are drawn | `leerin:cell:charge_sharing_dac` |
