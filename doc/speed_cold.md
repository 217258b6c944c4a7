# Speed of the Ringamp at ss and -40 C

## 1. Purpose

After extraction the ringamp of commit 052c205 rang at ss and -40 C at
every bias of its dead-zone resistor. There an lvt inverter at its trip
point shares about 60 mV of overdrive, so stage 2 turns the output devices
off several nanoseconds after the output has crossed its target. This
section measures four levers of leerin Architecture, section 1.3, on the
extracted wake bench, names the lever that the design now carries and
gives what the redesigned ringamp reaches there.

## 2. Method

`doc/study/speed_cold.tcl` builds the wake decks of `signoff sim` on the
reduced R/C netlist of a design folder and applies each lever as an edit
of that netlist in the study deck only. The table below lists the levers.

| Lever | Edit of the extracted netlist |
|-------|-------------------------------|
| base | None |
| body | Every lvt device of the three signal stages takes its body from an n-well at 0.8 V or a p-well at 0.3 V in amplify; both wells return to their rails in power-down |
| native | The stage-2 nfets become nfet_03v3_nvt at L 0.5 um |
| capacitance | Every capacitor on the BP and BN nodes is halved |
| output | The output pfets keep half their width |

The resistor gates are ideal sources in the study deck: VBN rises from
ground and VBP falls from VDD to the setting in amplify. At ss_cold each
lever runs a grid of VBN 0.5, 0.6 and 0.7 V by VBP 0.45, 0.6 and 0.75 V.
The best setting is the one whose largest error figure (last step, both
settling errors and hold error) is least. ff_hot runs at VBN 1.2 V and
VBP 0 V, the least resistance, where the ringamp already crept. The body
lever holds its wells at the fixed values there too, so its ff_hot row is
the cost of a bias that is not regulated away at the fast corners. The
sleep current is the supply current of the operating point with EN low, at
tt and 27 C and at ff_hot, which is ff and 85 C.

Every figure of sections 3 and 4 comes from the run of 2026-12-20 of
`doc/study/speed_cold.tcl` at commit 3f6dc41 on the design folder that
`make` builds at commit 052c205. Its whole grid is kept in
`doc/study/speed_cold.txt`.

## 3. Levers

The table below gives each lever at its best setting at ss_cold and at
ff_hot. The limits are 0.2 mV for the last step (row `ringamp_step`),
0.1 mV for the hold error (row `next_stage_hold`) and 2 mV for either
settling error (leerin Architecture, section 1.3).

| Lever | Corner | VBN, VBP | Last step | Settling error, positive | Settling error, negative | Hold error | q_wake |
|-------|--------|----------|----------:|-----------:|-----------:|-----------:|-------:|
| base | ss_cold | 0.7 V, 0.6 V | 44.11 mV | 59.67 mV | -48.21 mV | 16.47 mV | 0.941 pC |
| base | ff_hot | 1.2 V, 0 V | 0.344 mV | -1.08 mV | 3.31 mV | 0.042 mV | 6.648 pC |
| body | ss_cold | 0.7 V, 0.6 V | 14.58 mV | 14.56 mV | -28.42 mV | 0.569 mV | 1.610 pC |
| body | ff_hot | 1.2 V, 0 V | 0.813 mV | -26.57 mV | -20.57 mV | 0.182 mV | 8.279 pC |
| native | ss_cold | 0.7 V, 0.6 V | 0.694 mV | -296.0 mV | 310.3 mV | 0.135 mV | 1.610 pC |
| native | ff_hot | 1.2 V, 0 V | 32.00 mV | -246.0 mV | 247.0 mV | 8.301 mV | 8.197 pC |
| capacitance | ss_cold | 0.7 V, 0.45 V | 41.65 mV | -38.94 mV | 35.84 mV | 24.17 mV | 0.967 pC |
| capacitance | ff_hot | 1.2 V, 0 V | 0.416 mV | -1.10 mV | 3.32 mV | 0.051 mV | 6.647 pC |
| output | ss_cold | 0.7 V, 0.6 V | 5.313 mV | 16.83 mV | 4.47 mV | 0.662 mV | 0.968 pC |
| output | ff_hot | 1.2 V, 0 V | 28.54 mV | -8.15 mV | 9.24 mV | 5.346 mV | 6.553 pC |

The table below gives the sleep current of each lever.

| Lever | tt, 27 C | ff, 85 C |
|-------|---------:|---------:|
| base | 0.31 nA | 46.71 nA |
| body | 0.31 nA | 46.71 nA |
| native | 0.32 nA | 47.23 nA |
| capacitance | 0.31 nA | 46.71 nA |
| output | 0.21 nA | 32.54 nA |

The body lever's wells are back at their rails in power-down, so its sleep
current is that of the base. A regulated well generator, which the study
does not build, would add its own leakage.

## 4. Lever chosen

The design carries the output lever. The output pfet keeps half the width
that the slew current at full gate drive would give it, and stage 2 stays
sized for the full width. It cut the last step at ss_cold from 44.1 mV to
5.3 mV, the most of the four, without adding charge at ff_hot or a device
to the sleep paths, and it lowered the sleep current at ff and 85 C by
30 %. It needs no bias generator.

The other levers were set aside for the reasons below.

- Body bias cut the step at ss_cold to 14.6 mV and raised the charge
  there from 0.94 to 1.61 pC a wake. At ff_hot the same wells add
  1.63 pC a wake, past the 1.04 pC that the current row leaves, so the
  bias would have to be regulated to zero there. That needs a generator
  that senses the corner and isolated p-wells in deep n-well, for less
  than the output lever gives.
- The native stage 2 settles quickly but about 300 mV from its target at
  both corners, because its trip point moves far from that of stage 1. Its
  gate, node A, sits at VDD in power-down, so it also breaks the sleep rule
  that a native there holds VGS at -0.4 V or below.
- Halving the capacitance of the BP and BN nodes, far more than a layout
  can remove, left the step at ss_cold at 41.6 mV.

At ff_hot the output lever alone rings at the least resistance (28.5 mV).
The resistor is therefore resized as finding R24 of the design
review asks. The native branch widens from 0.42 to 1.26 um at L 0.9 um,
and the pfet branch from 1.5 to 3.0 um. A given resistance then needs a
lower VBN and a higher VBP, so ff_hot's best settings move inside what
charge sharing from the rails can reach, VBN up to about 1.14 V and VBP down to
about 57 mV.

## 5. The redesigned ringamp

`size` now gives the output pfet half the width of the slew current at
full gate drive, 0.6 um at L 0.5 um, and sizes stage 2 for the full width.
The resistor takes 1.26 um of native at L 0.9 um and 3.0 um of pfet at
L 0.35 um. The stage-2 footer follows the resistor's current at VBN at VDD
and widens from 1.71 to 5.11 um. `layout` draws all of it from
`design.json`, with the halves' couplings balanced (First Look at the
Ringamp, section 5). No bias generator is needed, so the cell adds no
device to a sleep path. The ringamp passes drc, lvs, pex and lef in the
`signoff run` of the 2-core `.ci/run` of 2026-12-20 at commit 071dd51.

The Dead-Zone Window of the Ringamp gives the resized ringamp's figures at
all seven corners. At ss_cold its best setting of the 0.2 V grid leaves a
last step of 1.2 mV, against 44.1 mV for the ringamp of section 3, and
still ends about 80 mV from its targets. At ff_hot its setting nearest its
limits draws 0.21 pC a wake more than the ringamp of section 3 at the least
resistance, within the 1.04 pC that the current row leaves (finding R26).

The sleep current of the resized ringamp is 0.24 nA at tt and 27 C and
36.7 nA at ff and 85 C. These come from this study's sleep deck run on the
study decks of The Dead-Zone Window of the Ringamp (probe of 2026-12-20 at
commit 4f90742).

## 6. Open items

The ringamp still misses `ringamp_step` at ss_cold by a factor of about 6
at its best setting, and its settling error there is far outside. None of
the four levers alone reaches the row there on the extracted netlist, and
body bias would need a well generator regulated to zero at the fast
corners. The speed model forecasts 24.5 ns at ss and -40 C against the
18 ns amplify phase, and on the schematic the wake bench still rings there,
so the row `leerin:predict:settling` stays open.
