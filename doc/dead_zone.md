# The Dead-Zone Window of the Ringamp

## 1. Window

The gates of the CMOS resistor, VBN on its native branch and VBP on its
pfet branch, set the ringamp's dead zone. The window of a corner is the
set of gate biases at which the extracted wake bench meets both own rows
for both signs of the full-scale step and both settling errors stay within
the plan's 2 mV (leerin Architecture, section 1.3). The goal is a window
at least 100 mV wide in each gate voltage at every corner, inside what
charge sharing from the rails can reach, VBN up to about 1.14 V and VBP
down to about 57 mV (finding R24). The table below gives the limits that
a setting must meet.

| Figure | Limit | Source |
|--------|------:|--------|
| `last_step_mv`, the larger of both signs | 0.2 mV | row `ringamp_step` |
| `hold_error_mv` | 0.1 mV | row `next_stage_hold` |
| `settle_err_mv`, positive step | 2 mV | leerin Architecture, section 1.3 |
| `settle_negative_mv`, negative step | 2 mV | leerin Architecture, section 1.3 |

`leerin::window` judges each setting and finds the window on a regular
grid of settings. The window is the rectangle of passing grid points whose
smaller span, in VBN or in VBP, is greatest, then the one with the most
points. Its width in each gate voltage is the span between its outer
points, so a single passing point has a width of 0 mV. Tests `window-1` to
`window-31` hold each limit just past it, both orders of the input, the
tie rule and garbled grids.

## 2. Method

`doc/study/dead_zone.tcl` builds the wake decks of `signoff sim` at the
seven corners on the reduced R/C netlist and copies each deck once a
setting. In the copy the resistor gates are ideal sources: VBN rises from
ground and VBP falls from VDD to the setting in amplify, as the DACs will
hold them. No cell holds an ideal element. A coarse grid of 0.2 V covers
VBN 0.3 to 1.1 V and VBP 0.1 to 0.7 V. Around each corner's coarse window
a grid of 0.1 V follows, and the cycling bench then runs from both rails
of B1 at the window's centre. `doc/study/dead_zone.txt` holds every run of
the study, and every figure of sections 3 to 5 comes from it.

Every figure of sections 3 to 5 comes from the run of 2026-12-20 of
`tclsh doc/study/dead_zone.tcl -jobs 5 -vbn 0.3:1.1 -vbp 0.1:0.7 -runs 200
build/window/dead_zone` at commit bae8c26, on the resized ringamp of
Speed of the Ringamp at ss and -40 C, section 4. It ran 140 wake runs in
136 CPU-min. Where a figure comes from a probe outside the study, the text
names it. A window narrower than 0.2 V that lies between two grid values
can escape the coarse grid, because the fine grid only follows a coarse
passing point.

## 3. Windows

No corner has a window: no setting of the grid meets both rows and both
settling errors at any corner, so the width reached is 0 mV in each gate
voltage at all seven corners, against the goal of 100 mV. The study ran
no fine grid and no cycling run, because there is no centre to run it at.
The table below gives each corner's setting nearest its limits, the one
whose worst figure relative to its limit is least, and the number of the
20 settings at which both rows alone are met.

| Corner | VBN, VBP | Last step | Hold error | Settling error, positive | Settling error, negative | q_wake | Settings meeting both rows |
|--------|----------|----------:|-----------:|-----------:|-----------:|-------:|---:|
| tt | 0.9 V, 0.5 V | 0.271 mV | 0.015 mV | -0.23 mV | 2.75 mV | 2.893 pC | 0 |
| ss_cold | 0.9 V, 0.7 V | 3.039 mV | 4.427 mV | 81.84 mV | -70.51 mV | 0.968 pC | 0 |
| ss_hot | 0.7 V, 0.5 V | 2.266 mV | 0.104 mV | -4.36 mV | 7.69 mV | 2.628 pC | 0 |
| ff_cold | 1.1 V, 0.7 V | 0.117 mV | 0.022 mV | 0.25 mV | 2.39 mV | 2.897 pC | 7 |
| ff_hot | 1.1 V, 0.1 V | 0.177 mV | 0.101 mV | -0.89 mV | 3.09 mV | 6.846 pC | 1 |
| sf | 0.3 V, 0.5 V | 0.277 mV | 0.020 mV | 2.62 mV | -2.74 mV | 2.198 pC | 0 |
| fs | 0.9 V, 0.1 V | 0.191 mV | 0.221 mV | -1.25 mV | 3.06 mV | 4.921 pC | 0 |

The benches of the sign-off run at one setting for all corners, VBN 1.1 V
and VBP 0.5 V, until the DACs of the next step make the setting follow the
corner. Of the grid's settings that meet both rows on the schematic at tt,
it is the one nearest its limits on the extracted netlist at tt. The
drift of the cycling bench at that setting is the sign-off's row
`ringamp_drift`.

## 4. Corners without a window

Three causes keep the windows closed, each at its own corners.

- **Offset of the layout (tt, ff_cold, ff_hot, fs).** At four of the seven
  ff_cold settings that meet both rows, the positive step ends within
  0.25 mV of its target and the negative one 2.39 to 2.60 mV short of it.
  At the other three both steps fall short, the positive one by 1.5 mV or
  more. ff_hot's one such setting ends at -0.99 and 3.21 mV. The schematic
  has no such offset. On it, at tt, VBN 0.5 V and VBP 0.1 V give -0.76 and
  0.76 mV (probe of 2026-12-20 on the study's tt deck with the schematic
  netlist, whose sizes are those of commit 3f6dc41). A probe
  with the bench's input polarity swapped at ff_cold, VBN 0.9 V and VBP
  0.3 V, moved the 2.5 mV error to the other conversion along with the
  negative output, so it lies in the cell. The extraction shows the halves
  unequal where node A meets node X: 2.51 fF from AP to INP against
  2.20 fF from AN to INN, and 0.56 fF from AP to INN against 0.69 fF from
  AN to INP. A probe that added 0.31 fF between AN and INN in the extracted
  netlist moved the two errors from 0.15 and 2.52 mV to -0.63 and 1.76 mV,
  both inside the 2 mV.
- **Speed at ss and -40 C (ss_cold).** The best setting of the grid leaves
  a step of 3.0 mV and 82 mV of settling error. Between two grid values,
  at VBN 0.6 V and VBP 0.6 V, a probe on the same deck gave a step of
  2.8 mV and settling errors of 11.6 and 10.1 mV (probe of 2026-12-20 at
  commit 3f6dc41). The output lever cut the step 8 times but not the 14
  times more that the row needs (Speed of the Ringamp at ss and -40 C).
- **Ringing at ss_hot and sf.** At ss_hot the step stays above 2 mV at
  every setting of the grid. sf comes nearest at VBN 0.3 V, where no other
  corner settles.

The attempts made are the lever study of four levers at ss_cold and
ff_hot (48 wake runs), the resize of the output pfet and the resistor, the
140 wake runs of this study and the probes named above.

## 5. Reach of the DACs

Charge shared from the rails reaches VBN up to about 1.14 V and VBP down
to about 57 mV (finding R24). Before the resize ff_hot met neither row at
the very end of that range, VBN 1.2 V and VBP 0 V (last step 0.344 mV,
Speed of the Ringamp at ss and -40 C, section 3). On the resized
resistor ff_hot meets both rows at VBN 0.9 V and VBP 0.1 V, with a
settling error of 3.21 mV on the negative step, and comes nearest its
limits at VBN 1.1 V and VBP 0.1 V. Both lie inside the reachable range.
The other corners come nearest their limits at VBP of 0.5 V or more and
VBN of 1.1 V or less, inside it too.
