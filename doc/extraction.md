# Extraction of the Ringamp

## 1. Use

`leerin extract build/ra1` writes one R/C netlist for each drawn cell,
`netlist/rcx/ringamp.spice` and `netlist/rcx/bootsw.spice`, and `make`
builds them after the layouts. The sign-off simulates these netlists: the
library table of `signoff/mdac1p5.toml` sets `parasitics = "rc"` and names
them under `extracted`. signoff's pex check accepts such a netlist when it
matches the schematic and holds at least half of Magic's capacitance. The
reduced netlists hold all of it, and pex and lvs pass on both cells in the
`signoff run` of 2026-12-20 at commit 539067a.

Each netlist is a subcircuit with the schematic's ports in the schematic's
order. A net keeps its name, and its other pieces are named `NET__piece`,
so a bench reaches `v(xdut.b1)` as on the schematic. The command refuses a
folder without layouts, a GDS older than its `design.json` and a GDS that
Magic cannot read, each in one line with exit status 2, and writes nothing
then. Magic numbers a net's pieces in an order that moves with its memory
layout, and so with the folder and the environment, and the reduction
follows the order of its input. leerin therefore renames the pieces in an
order of its own, the terminals in the order of the devices and the inner
pieces in a walk from the net's own node, before it reduces. A cell
renumbered and reordered reduces to the same netlist (test `extract-2`),
and Magic runs without address randomisation, so that two runs in one
folder agree to the last digit (test `extract-19`). A copy of the design
folder elsewhere gave the same netlists to the last digit (probe of
2026-12-20 at commit a129903).

## 2. Reduction

Magic reads the GDS that signoff judges, flattens it and extracts it twice
in one run: once lumped, and once with its resistance extraction at a
threshold of 0 and a tolerance of 1e-6, the settings of signoff's own R/C
extraction, which keep every resistor. The R/C netlist keeps the lumped
capacitors on each net's own node and writes the net's couplings a second
time, as capacitance to VSS spread over its pieces. On AN it holds
17.17 fF to VSS, 14.91 fF of it on the pieces, while the lumped netlist
holds 2.26 fF to VSS and 17.18 fF in all (Magic's two netlists from the
script of `leerin extract` at commit a129903). leerin therefore takes each
capacitor from the lumped netlist and spreads it over the net's pieces in the shares
that the resistance extraction gave them. A capacitor to a rail goes over
the other net's pieces to the rail's own node. A coupling between two
signals goes half over each net's pieces to the other net's largest piece.

The reduction then keeps the resistance that matters, in the steps of the
table below. Tests `extract-1` to `extract-10` hold each step to a hand
calculation on a two-device cell and each value just past its limit.

| Step | Value | Effect |
|------|-------|--------|
| Bodies | | A body that is no other terminal joins its rail's own node |
| Join | 20 ohm | A signal net's pieces on either side of a smaller resistor become one node; rails keep every piece |
| Eliminate | 1 ps, 16 resistors | A node that is neither a net's own node nor a device terminal goes when its capacitance over its conductance lies under 1 ps and it has at most 16 resistors. Its resistors become a mesh between its neighbours that is exact at DC, and its capacitors are shared among them by conductance (time-constant equilibration, TICER) |
| Prune | 2 % | A mesh resistor under 2 % of the conductance at either of its ends goes |
| Gather | 10 aF | A capacitor under 10 aF joins the largest capacitor between the same two nets |

The rails keep their sub-ohm pieces because those pieces add up along a
rail. A probe that joined the rails' pieces across less than 1 ohm as well
moved `settle_err_mv` at ff_hot by 0.19 mV on the wake deck of `signoff
sim`. The same probes chose the other values: with 20 ohm, 1 ps and 2 %
the wake figures at ff_hot lay within the allowances of section 3 of the
full netlist, and with a prune share of 10 % they did not (probes of
2026-12-20 on the wake decks at tt and ff_hot, outside the study script and
not kept).

## 3. Study

`doc/study/extraction.tcl` runs the wake bench and the cycling bench, the
latter from both rails of B1, at tt, ss_cold, sf and ff_hot on three
netlists of the same layout. `c_only` is signoff's lumped extraction,
`full` is signoff's own R/C extraction and `reduced` is the netlist of
`leerin extract`. Each run is a `signoff sim` of a copy of the
configuration, and the CPU time counts every ngspice child. The script is
rerun whenever a layout changes. Every figure of this section comes from
its run of 2026-12-20 at commit 539067a, with
`tclsh doc/study/extraction.tcl build/ra1 build/study/extraction`, held to
six cores that a `signoff run` shared for its first 20 minutes.

The table below gives each netlist's size and cost. The CPU time per
conversion takes away a run stopped after 0.1 ns, which covers loading.
Runs that share cores take longer, so the columns compare the netlists
with one another; Simulation Budget, section 2, gives the cost at three
runs a time.

| Netlist | Resistors | Capacitors | Nodes | Wake CPU | Per conversion | Cycling CPU | Per conversion |
|---------|----------:|-----------:|------:|---------:|---------------:|------------:|---------------:|
| c_only  | 0    | 379  | 45  | 158 s | 1.43 s | 1002 s | 1.24 s |
| full    | 2660 | 1346 | 706 | 859 s | 7.84 s | 4953 s | 6.16 s |
| reduced | 571  | 1185 | 407 | 276 s | 2.50 s | 1526 s | 1.89 s |

The reduced netlist costs 3.1 to 3.3 times less than the full one and 1.5
to 1.8 times as much as the lumped one. Magic's resistance extraction gave
11179 resistors before signoff's and leerin's reductions.

The table below gives the wake bench's figures in millivolts, and its
charge in picocoulombs.

| Corner | Netlist | settle_err_mv | settle_negative_mv | step_mv | step_negative_mv | last_step_mv | hold_error_mv | q_wake_pc |
|--------|---------|---:|---:|---:|---:|---:|---:|---:|
| tt | c_only | 0.152 | 2.386 | -1.561 | 1.439 | 1.561 | 0.458 | 3.006 |
| tt | full | -0.251 | 2.704 | -2.501 | 2.408 | 2.501 | 0.215 | 2.911 |
| tt | reduced | -0.260 | 2.738 | -2.577 | 2.513 | 2.577 | 0.155 | 2.912 |
| ss_cold | c_only | -39.837 | 25.796 | 98.865 | -103.650 | 103.650 | 28.906 | 1.061 |
| ss_cold | full | -56.747 | 39.033 | 86.270 | -101.700 | 101.700 | 35.440 | 1.046 |
| ss_cold | reduced | -56.954 | 38.758 | 85.694 | -100.700 | 100.700 | 35.124 | 1.046 |
| sf | c_only | 7.091 | -3.553 | 5.932 | -3.896 | 5.932 | 3.645 | 2.421 |
| sf | full | 4.832 | -1.817 | -1.686 | 2.279 | 2.279 | 5.744 | 2.323 |
| sf | reduced | 4.874 | -1.750 | -1.548 | 2.188 | 2.188 | 5.706 | 2.321 |
| ff_hot | c_only | -0.734 | 3.367 | 0.190 | -0.211 | 0.211 | 0.022 | 6.939 |
| ff_hot | full | -1.104 | 3.283 | 0.296 | -0.343 | 0.343 | 0.042 | 6.638 |
| ff_hot | reduced | -1.088 | 3.308 | 0.310 | -0.347 | 0.347 | 0.043 | 6.645 |

The table below gives the reduced netlist's figures less the full one's,
against the allowances that the architecture sets for the reduced netlist,
0.05 mV of step and 0.1 mV of settling error. The last column is the
largest difference between the two netlists' differential outputs over the
last conversion, read on the 100 ps print step. Every corner misses
`ringamp_step` on the full netlist, so the study read it at all four.

| Corner | step_mv | step_negative_mv | settle_err_mv | settle_negative_mv | Within the allowances | Largest difference of the outputs |
|--------|---:|---:|---:|---:|---|---:|
| tt | -0.076 | +0.105 | -0.009 | +0.034 | no | 1.235 mV |
| ss_cold | -0.576 | +1.000 | -0.207 | -0.275 | no | 1.932 mV |
| sf | +0.138 | -0.091 | +0.042 | +0.068 | no | 1.572 mV |
| ff_hot | +0.014 | -0.004 | +0.015 | +0.025 | yes | 1.122 mV |

The table below gives the cycling bench's output common-mode drift in
millivolts. Both starts of B1 give the same figure to the microvolt,
because B1 settles within the warm-up at every corner.

| Corner | c_only | full | reduced |
|--------|---:|---:|---:|
| tt | 13.646 | 18.612 | 17.630 |
| ss_cold | 83.872 | 106.210 | 96.410 |
| sf | 11.772 | 29.411 | 28.349 |
| ff_hot | 19.324 | 28.136 | 26.096 |

## 4. Findings

At ff_hot the output creeps by 0.3 mV over the last 3 ns and otherwise
settles, and there the reduced netlist meets both allowances. At tt, sf and
ss_cold the output still rings, and the reduced netlist misses: at tt by
0.105 mV of `step_negative_mv` against 0.05 mV, at sf by 0.14 mV of
`step_mv`, and at ss_cold, which rings by 100 mV, by 1.0 mV. The outputs of
the two netlists differ by 1.1 to 1.9 mV during the last conversion, most
within 2.3 ns of wake-up while they slew at tt, sf and ff_hot, and 8 ns
after wake-up at ss_cold (read from the study's waveforms). A ringing
output's last step depends on where it stands in its ringing at
power-down, and every netlist of this layout moves it.
Lumped extraction differs from the full one by 0.9 mV of `last_step_mv` at
tt. Test `extract-22` holds the reduced netlist to the full one at ff_hot,
and `extract-23` at tt is a listed miss until the ringamp settles there.

The two R/C netlists place the coupling capacitance differently. A probe
that kept every resistor of Magic's extraction and placed the capacitance
as `leerin extract` does was still 0.06 mV of `step_mv` from signoff's
netlist at tt (probe of 2026-12-20, not kept), so the misses come from
the placement more than from the reduction.

R/C extraction raises the drift at every corner of the study against the
lumped netlist. The sign-off's figures on the reduced netlist stand in
`signoff/pending` under `mdac1p5:spec:settling` and `mdac1p5:spec:drift`.

## 5. Rerun on the resized ringamp

The resize of Speed of the Ringamp at ss and -40 C and the balanced halves
of First Look at the Ringamp, section 5, changed the layout, so the study
was run again. Every figure of this section comes from its run of
2026-12-20 at commit 4f90742, with
`tclsh doc/study/extraction.tcl DESIGN build/study/extraction`, DESIGN
being a copy of the design folder that `make` built at that commit, at low
priority beside other runs. The benches run at the bias of that commit,
VBN 0.9 V and VBP 0.5 V, tt's window centre (The Dead-Zone Window of the
Ringamp, section 3).

The table below gives each netlist's size and cost.

| Netlist | Resistors | Capacitors | Nodes | Wake CPU | Per conversion | Cycling CPU | Per conversion |
|---------|----------:|-----------:|------:|---------:|---------------:|------------:|---------------:|
| c_only  | 0    | 382  | 45  | 140 s | 1.27 s | 775 s  | 0.96 s |
| full    | 2440 | 1356 | 709 | 791 s | 7.21 s | 4868 s | 6.06 s |
| reduced | 583  | 1159 | 415 | 271 s | 2.46 s | 1673 s | 2.08 s |

The table below gives the wake bench's figures in millivolts, and its
charge in picocoulombs.

| Corner | Netlist | settle_err_mv | settle_negative_mv | step_mv | step_negative_mv | last_step_mv | hold_error_mv | q_wake_pc |
|--------|---------|---:|---:|---:|---:|---:|---:|---:|
| tt | c_only | -1.615 | 1.322 | 0.019 | 0.022 | 0.022 | 0.017 | 2.990 |
| tt | full | -1.779 | 1.266 | -0.039 | 0.257 | 0.257 | 0.009 | 2.897 |
| tt | reduced | -1.825 | 1.313 | 0.004 | 0.194 | 0.194 | 0.004 | 2.898 |
| ss_cold | c_only | 106.390 | -104.780 | 131.180 | -107.700 | 131.180 | 0.827 | 1.031 |
| ss_cold | full | 107.510 | -103.180 | 148.220 | -135.740 | 148.220 | 0.985 | 1.013 |
| ss_cold | reduced | 106.960 | -102.740 | 147.900 | -136.340 | 147.900 | 1.107 | 1.012 |
| sf | c_only | -5.823 | 4.891 | -9.647 | 12.134 | 12.134 | 0.393 | 2.352 |
| sf | full | -6.523 | 4.986 | -13.870 | 14.994 | 14.994 | 0.658 | 2.251 |
| sf | reduced | -6.468 | 4.959 | -13.980 | 15.044 | 15.044 | 0.699 | 2.251 |
| ff_hot | c_only | -10.792 | 9.927 | 7.731 | -9.189 | 9.189 | 1.985 | 6.965 |
| ff_hot | full | -13.015 | 11.716 | 9.163 | -11.002 | 11.002 | 2.400 | 6.673 |
| ff_hot | reduced | -13.268 | 11.946 | 9.259 | -11.088 | 11.088 | 2.423 | 6.682 |

The table below gives the reduced netlist's figures less the full one's,
against the same allowances as section 3.

| Corner | step_mv | step_negative_mv | settle_err_mv | settle_negative_mv | Within the allowances | Largest difference of the outputs |
|--------|---:|---:|---:|---:|---|---:|
| tt | +0.043 | -0.063 | -0.046 | +0.046 | no | 0.934 mV |
| ss_cold | -0.320 | -0.600 | -0.550 | +0.440 | no | 1.482 mV |
| sf | -0.110 | +0.050 | +0.056 | -0.027 | no | 1.016 mV |
| ff_hot | +0.097 | -0.086 | -0.253 | +0.230 | no | 1.218 mV |

The table below gives the cycling bench's drift in millivolts.

| Corner, B1 start | c_only | full | reduced |
|------------------|---:|---:|---:|
| tt, 0 V | 14.197 | 17.106 | 16.348 |
| tt, 1.2 V | 14.197 | 17.106 | 16.348 |
| ss_cold, 0 V | 30.687 | 37.423 | 37.571 |
| ss_cold, 1.2 V | 30.687 | 37.423 | 37.571 |
| sf, 0 V | 15.438 | 17.047 | 16.450 |
| sf, 1.2 V | 15.438 | 17.047 | 16.450 |
| ff_hot, 0 V | 23.218 | 31.812 | 29.790 |
| ff_hot, 1.2 V | 23.218 | 31.812 | 29.790 |

The reduced netlist meets its allowances at no corner now. At tt it
settles and misses only the negative step's allowance, by 0.013 mV, yet
that is enough to decide the row: its last step of 0.194 mV meets
`ringamp_step` where signoff's full netlist gives 0.257 mV. tt's one-point
window therefore lies within the reduced netlist's own error. At ff_hot,
which rang at this bias, the settling errors lie 0.23 to 0.25 mV from the
full netlist's. At this bias the tests `extract-22` (ff_hot) and
`extract-23` (tt) are both listed misses. The extraction costs per
conversion here come from runs beside others; Simulation Budget, section 2,
gives the cost at three decks at a time.
