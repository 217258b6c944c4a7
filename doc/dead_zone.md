# The Dead-Zone Window of the Ringamp

## 1. Window

The gates of the CMOS resistor, VBN on its native branch and VBP on its
pfet branch, set the ringamp's dead zone. The window of a corner is the
set of gate biases at which the extracted wake bench meets both own rows
for both signs of the full-scale step and both settling errors stay within
2 mV (leerin Architecture, section 1.3). The goal is a window at least
100 mV wide in each gate voltage at every corner, inside what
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
the study.

Every figure of sections 3 to 5 comes from the run of 2026-12-20 of
`tclsh doc/study/dead_zone.tcl -jobs 7 -vbn 0.3:1.1 -vbp 0.1:0.7 -runs 200
build/window/dead_zone` at commit 45a1423, on the resized ringamp of
Speed of the Ringamp at ss and -40 C, section 4, in the balanced layout of
First Look at the Ringamp, section 5. It ran 161 wake runs in 151 CPU-min
and 4 cycling runs in 9 CPU-min. Where a figure comes from a probe outside
the study, the text names it. A window narrower than 0.2 V that lies
between two grid values can escape the coarse grid, because the fine grid
only follows a coarse passing point.

## 3. Windows

Two corners have a window, and the goal of 100 mV in each gate voltage is
met at none. The table below gives each window with its widths, its centre
and the cycling bench's drift there, from B1 at either rail, with EN and
ENB from ideal 0.1 ns edges that cross together (First Look at the
Ringamp, section 1).

| Corner | VBN | VBP | Width in VBN | Width in VBP | Centre | Drift, B1 from 0 V | Drift, B1 from 1.2 V |
|--------|-----|-----|-------------:|-------------:|--------|-------:|-------:|
| tt | 0.9 V | 0.5 V | 0 mV | 0 mV | 0.9 V, 0.5 V | 16.35 mV | 16.35 mV |
| ff_cold | 0.9 to 1.0 V | 0.5 V | 100 mV | 0 mV | 0.95 V, 0.5 V | 18.11 mV | 18.11 mV |

tt's one passing setting lies within the reduced netlist's own error. On
signoff's full R/C netlist the same deck gives a last step of 0.257 mV,
which misses the row (Extraction of the Ringamp, section 5). ff_cold's
window meets the fine grid's upper edge in VBN, so it may reach further.
Its passing settings lie along a diagonal rather than in a block. On the
coarse grid VBN 0.7, 0.9, 0.9 and 1.1 V pass at VBP 0.1, 0.3, 0.5
and 0.7 V, and on the fine grid VBN 0.8 V at VBP 0.2 V and VBN 1.0 V at
VBP 0.5 and 0.6 V. A resistance that both gates set stays about the same
along that line, so a window that follows it would be wider than the
rectangle that the study judges.

The other five corners have no passing setting, a width of 0 mV in each
gate voltage. The table below gives each corner's setting nearest its
limits, the one whose worst figure relative to its limit is least, and the
number of the 20 coarse settings at which both rows alone are met.

| Corner | VBN, VBP | Last step | Hold error | Settling error, positive | Settling error, negative | q_wake | Coarse settings meeting both rows |
|--------|----------|----------:|-----------:|-----------:|-----------:|-------:|---:|
| ss_cold | 0.9 V, 0.7 V | 1.231 mV | 3.971 mV | 82.50 mV | -73.21 mV | 0.959 pC | 0 |
| ss_hot | 0.7 V, 0.5 V | 2.330 mV | 0.019 mV | -5.97 mV | 6.50 mV | 2.635 pC | 0 |
| ff_hot | 1.1 V, 0.1 V | 0.137 mV | 0.112 mV | -2.43 mV | 1.61 mV | 6.861 pC | 0 |
| sf | 0.3 V, 0.5 V | 0.432 mV | 0.015 mV | -0.52 mV | -2.89 mV | 2.184 pC | 0 |
| fs | 0.9 V, 0.1 V | 0.176 mV | 0.205 mV | -2.57 mV | 1.79 mV | 4.937 pC | 0 |

The benches of the sign-off run at one setting for all corners, tt's
window centre, VBN 0.9 V and VBP 0.5 V, which also lies in ff_cold's
window. The DACs of the next step are to make the setting follow the
corner.

## 4. Corners without a window

Three causes keep the windows narrow or closed, each at its own corners.

- **Shortfall of both steps (ff_hot, fs, tt).** At their best settings
  both steps end short of their targets by 1.6 to 2.2 mV, half the
  difference of the two settling errors, so one of the two passes 2 mV
  even where the rows are met or nearly met. On the schematic both errors
  stay within 1.1 mV at tt wherever its rows are met (probe of 2026-12-20
  on the study's tt deck with the schematic netlist, whose sizes are
  those of commit 3f6dc41). Before the
  halves' couplings were balanced, an offset of 1.0 to 1.3 mV added to the
  shortfall, and tt and ff_cold had no passing setting at all (the study
  at commit bae8c26). The balance moved the offset to between -0.2 and
  -0.5 mV and left the shortfall where it was (First Look at the Ringamp,
  section 5).
- **Speed at ss and -40 C (ss_cold).** The best setting of the grid still
  ends about 80 mV from its targets. Between two grid values,
  at VBN 0.6 V and VBP 0.6 V, a probe on the deck before the balance gave
  a step of 2.8 mV and settling errors of 11.6 and 10.1 mV (probe of
  2026-12-20 at commit 3f6dc41). The output lever cut the step of the
  best setting of commit 052c205 from 44.1 to 5.3 mV but not to the 0.2 mV
  that the row needs (Speed of the Ringamp at ss and -40 C).
- **Ringing at ss_hot and sf.** At ss_hot the last step stays at 0.48 mV
  or more over the grid. sf comes nearest at VBN 0.3 V, where no other
  corner settles.

The attempts made are the lever study of four levers at ss_cold and
ff_hot (50 wake runs), the resize of the output pfet and the resistor, the
balance of the layout's halves, the 140 wake runs of the study before the
balance, the 161 of this one and the probes named above.

## 5. Reach of the DACs

Charge shared from the rails reaches VBN up to about 1.14 V and VBP down
to about 57 mV (finding R24). Before the resize ff_hot missed
`ringamp_step` at the very end of that range, VBN 1.2 V and VBP 0 V (last
step 0.344 mV, Speed of the Ringamp at ss and -40 C, section 3). On the resized resistor
ff_hot comes nearest its limits at VBN 1.1 V and VBP 0.1 V, inside the
reachable range, where its step meets the row and its hold error and its
positive step's settling error miss. Both windows and every other
corner's nearest setting lie inside the range too.
