# Extraction of the Ringamp

## 1. Use

`leerin extract build/ra1` writes one R/C netlist for each drawn cell,
`netlist/rcx/ringamp.spice` and `netlist/rcx/bootsw.spice`, and `make`
builds them after the layouts. The sign-off simulates these netlists: the
library table of `signoff/mdac1p5.toml` sets `parasitics = "rc"` and names
them under `extracted`. signoff's pex check accepts such a netlist when it
matches the schematic and holds at least half of Magic's capacitance. The
reduced netlists hold all of it, and pex and lvs pass on both cells in the
`signoff run` of 2026-12-20 on the tree of commit 2ce6dd2.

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
folder agree to the last digit (test `extract-19`). In two folders the
capacitors of one cell differed in the sixth digit.

## 2. Reduction

Magic reads the GDS that signoff judges, flattens it and extracts it twice
in one run: once lumped, and once with its resistance extraction at a
threshold of 0 and a tolerance of 1e-6, the settings of signoff's own R/C
extraction, which keep every resistor. The resistance extraction writes the
whole capacitance of each net to the substrate again beside its couplings.
On AN the R/C netlist holds 17.18 fF to VSS, while the lumped one holds
2.20 fF to VSS and 17.20 fF in all. leerin therefore takes each capacitor
from the lumped netlist and spreads it over the net's pieces in the shares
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
its run of 2026-12-20 on the tree of commit 2ce6dd2, with
`tclsh doc/study/extraction.tcl build/ra1 build/study/extraction`, while a
`signoff run` shared the 8 cores for its first minutes.

The table below gives each netlist's size and cost. The CPU time per
conversion takes away a run stopped after 0.1 ns, which covers loading.

| Netlist | Resistors | Capacitors | Nodes | Wake CPU | Per conversion | Cycling CPU | Per conversion |
|---------|----------:|-----------:|------:|---------:|---------------:|------------:|---------------:|
| c_only  | 0    | 379  | 45  | 129 s | 1.17 s | 789 s  | 0.98 s |
| full    | 2660 | 1346 | 706 | 629 s | 5.77 s | 4517 s | 5.63 s |
| reduced | 559  | 1131 | 403 | 136 s | 1.22 s | 1129 s | 1.40 s |

The reduced netlist costs 4.0 to 4.7 times less than the full one and
about as much as the lumped one on the wake bench. Magic's resistance
extraction gave 11179 resistors before signoff's and leerin's reductions.

The table below gives the wake bench's figures in millivolts, and its
charge in picocoulombs.

| Corner | Netlist | settle_err_mv | settle_negative_mv | step_mv | step_negative_mv | last_step_mv | hold_error_mv | q_wake_pc |
|--------|---------|---:|---:|---:|---:|---:|---:|---:|
| tt | c_only | 0.152 | 2.386 | -1.561 | 1.439 | 1.561 | 0.458 | 3.006 |
| tt | full | -0.251 | 2.704 | -2.501 | 2.408 | 2.501 | 0.215 | 2.911 |
| tt | reduced | -0.265 | 2.730 | -2.575 | 2.509 | 2.575 | 0.159 | 2.912 |
| ss_cold | c_only | -39.837 | 25.796 | 98.865 | -103.650 | 103.650 | 28.906 | 1.061 |
| ss_cold | full | -56.746 | 39.033 | 86.272 | -101.700 | 101.700 | 35.439 | 1.046 |
| ss_cold | reduced | -56.991 | 38.773 | 85.733 | -100.790 | 100.790 | 35.149 | 1.046 |
| sf | c_only | 7.091 | -3.553 | 5.932 | -3.896 | 5.932 | 3.645 | 2.421 |
| sf | full | 4.835 | -1.817 | -1.678 | 2.279 | 2.279 | 5.744 | 2.323 |
| sf | reduced | 4.849 | -1.782 | -1.558 | 2.188 | 2.188 | 5.711 | 2.320 |
| ff_hot | c_only | -0.734 | 3.367 | 0.190 | -0.211 | 0.211 | 0.022 | 6.939 |
| ff_hot | full | -1.104 | 3.283 | 0.296 | -0.343 | 0.343 | 0.042 | 6.638 |
| ff_hot | reduced | -1.101 | 3.297 | 0.310 | -0.348 | 0.348 | 0.043 | 6.644 |

The table below gives the reduced netlist's figures less the full one's,
against the allowances that the architecture sets for the reduced netlist,
0.05 mV of step and 0.1 mV of settling error. The last column is the largest difference between the two netlists'
differential outputs over the last conversion, read on the 100 ps print
step. Every corner misses `ringamp_step` on the full netlist, so the study
read it at all four.

| Corner | step_mv | step_negative_mv | settle_err_mv | settle_negative_mv | Within the allowances | Largest difference of the outputs |
|--------|---:|---:|---:|---:|---|---:|
| tt | -0.074 | +0.101 | -0.014 | +0.027 | no | 1.098 mV |
| ss_cold | -0.539 | +0.910 | -0.245 | -0.260 | no | 1.718 mV |
| sf | +0.120 | -0.091 | +0.014 | +0.034 | no | 1.277 mV |
| ff_hot | +0.014 | -0.005 | +0.003 | +0.014 | yes | 1.112 mV |

The table below gives the cycling bench's output common-mode drift in
millivolts. Both starts of B1 give the same figure to the microvolt,
because B1 settles within the warm-up at every corner.

| Corner | c_only | full | reduced |
|--------|---:|---:|---:|
| tt | 13.646 | 18.612 | 17.717 |
| ss_cold | 83.872 | 106.210 | 97.421 |
| sf | 11.772 | 29.411 | 28.423 |
| ff_hot | 19.324 | 28.136 | 26.280 |

## 4. Findings

At ff_hot the output creeps by 0.3 mV over the last 3 ns and otherwise
settles, and there the reduced netlist meets both allowances. At tt, sf and
ss_cold the output still rings, and the reduced netlist misses: at tt by
0.101 mV of `step_negative_mv` against 0.05 mV, at sf by 0.12 mV of
`step_mv`, and at ss_cold, which rings by 100 mV, by 0.9 mV. The outputs of
the two netlists differ by 1.1 to 1.7 mV during each conversion, mostly
while they slew. A ringing output's last step depends on where it stands
in its ringing at power-down, and every netlist of this layout moves it.
Lumped extraction differs from the full one by 0.9 mV of `last_step_mv` at
tt. Test `extract-22` holds the reduced netlist to the full one at ff_hot,
and `extract-23` at tt is a listed miss until the ringamp settles there.

The two R/C netlists place the coupling capacitance differently. A probe
that kept every resistor of Magic's extraction and placed the capacitance
as `leerin extract` does was still 0.06 mV of `step_mv` from signoff's
netlist at tt (probe of 2026-12-20, not kept), so the misses come from
the placement more than from the reduction.

R/C extraction raises the drift and the settling error at every corner
against the lumped netlist; the sign-off's figures on the reduced netlist
stand in `signoff/pending` under `mdac1p5:spec:settling` and
`mdac1p5:spec:drift`.
