# Bootstrapped Input Switch

## 1. Function

`bootsw` is the MDAC's input switch. One per side samples the input onto the
bottom plates of Cs and Cf, 400 fF, during the sample phase, with its gate
lifted above the input by a charged capacitor so that VGS stays near 1 V over
the whole input range. `leerin size ringamp -stage mdac1p5` sizes it into the
ringamp's design folder with `-switch lvt` (the default) or `-switch native`
and records the choice in `design.json`. `leerin size bootsw` sizes one on
its own. The table below lists the ports.

| Port | Direction | Use |
|------|-----------|-----|
| VDD, VSS | supply | 1.2 V and ground |
| CK | in | high in the sample phase, when the switch conducts |
| IN | in | the stage input, 0.4 V to 0.8 V |
| OUT | out | the bottom plates of one side |

GATE, TOP, BOTTOM, GATEP and STACK are labelled on metal in the top cell,
so that signoff reaches them under a planted fault and the benches read
them after extraction (section 4).

## 2. Operation

With CK low an inverter drives CKB high. MDISCHARGE grounds BOTTOM, the
capacitor's lower plate, and MCHARGE charges TOP to VDD. MOFF, below
MRELIEF, holds GATE at ground, so the switch sees a VGS of -0.4 V or less.
MPULL holds GATEP at VDD, so MGATE stands off TOP.

When CK rises, MTURN pulls GATEP down to BOTTOM. MGATE then joins GATE to
TOP, and MBOTTOM ties BOTTOM to IN, so GATE rides one capacitor voltage
above the input. The capacitor shares its charge with the gates of MSWITCH
and MBOTTOM, with the other devices on GATE and with the wiring of TOP and
GATE. The gates draw more charge at a higher input and the loads to ground
rise with it, so VGS falls as the input rises and GATE is highest at the
top of the range. The fringe between TOP and BOTTOM beside the MIM adds to
the capacitor and so to the boost.

The sizing picks the largest MIM square on the 50 nm grid that keeps GATE
at or below 1.8 V, the rating of the 01v8 devices, at an input of 0.8 V at
each corner of the conductance tables. Each corner takes its own gate
charge (section 3) and the kit's MIM at its capacitor corner. At ss that is
the high corner, whose area capacitance lies 11.5 % above nominal and whose
sides grow by 95 nm more. An allowance of 0.38 fF per um of the MIM's
perimeter stands for the fringe beside it. It is the 24.7 fF that the R/C
extraction of the signoff run at commit 497fb14 put between TOP and BOTTOM
beside its 16.2 um square. The devices on GATE besides the two switch gates
are left out of this check, so that it errs high. Section 7 gives the
extracted figures against the rating.

In sleep CK is held low. Every path from VDD to ground then passes an off
nfet_01v8_lvt or MGATE, a pfet of L 1 um standing off TOP. `size` refuses a
netlist with any other path, and test `sleep-bootsw-1` plants MGATE 10 nm
short.

## 3. Sizing

The switch is widened in 0.5 um steps until the predicted second harmonic
meets -76 dB at its worst tabled corner, 10 dB inside the stretch row. The
prediction takes the on-resistance over the input range from conductance
tables of single devices at ss -40 C, ss 85 C and tt, and puts the second
harmonic of a tracked sine at omega Cs R times a quarter of the flatness.
At each step the capacitor is resized for the gate limit of section 2.
The table below gives both variants as `leerin size ringamp -switch` wrote
them at commit acba3f0.

| Quantity | lvt | native |
|----------|----:|-------:|
| Switch device | nfet_01v8_lvt | nfet_03v3_nvt |
| Switch W / L | 40.5 / 0.15 um | 28.0 / 0.7 um |
| MBOTTOM W | 10.13 um | 7.0 um |
| Bootstrap capacitor, nominal and high MIM corner | 438.1 fF, 494.8 fF | 462.1 fF, 521.7 fF |
| MIM side | 14.65 um | 15.05 um |
| VGS at 0.4 V and 0.8 V input, tt | 0.980 V, 0.934 V | 0.972 V, 0.935 V |
| GATE at 0.8 V input in the gate check, ss -40 C | 1.800 V | 1.799 V |
| Worst predicted second harmonic | -76.1 dB, ss -40 C | -76.0 dB, ss 85 C |

Two more conditions bound the width. The switch must settle a full-scale
step of 0.2 V to the hold limit of 0.1 mV within the sample phase, 7.6 time
constants of its greatest resistance over the levels and tabled corners on
the sampled capacitance. At 25 MS/s this takes 0.26 ns of the 15 ns phase,
so distortion sets the width, and only above about 2 GS/s would settling
set it. Where the least width, 0.5 um, already meets both, nothing sizes
the switch, and `size` refuses the options. Once the width is chosen, the
off switch must leave less than 0.1 mV on a floating plate over the time
that it is open at ff and 27 C, which sets the lowest sample rate. `size`
refuses a value beyond these bounds and names the range that they set.

The gate charge of the switch and MBOTTOM, from off to on, is fitted to
single 4 um devices at each tabled corner with source and drain at the
level and the gate driven from ground to VGS above it. For an lvt device at
tt it is 1.41 fC per um per volt of VGS, plus 0.63 fC per um per volt of
level, less 0.27 fC per um. The fit meets every point from 0.4 to 0.8 V and
VGS 0.8 to 1.2 V within 0.5 %, and test `bootsw-17` reruns the points at tt
and ss -40 C. The oxide capacitance and overlaps would give about 1.7 times
as much. The sizing before commit acba3f0 used them, and with its other
terms it held GATE at 1.8 V where the extracted switch went above it
(section 7).

The native switch takes L of 0.7 um. At 0.5 um it leaked 5.3 nA/um at ff and
27 C with its gate at ground and its terminals at 0.4 V and 0.8 V, which
would leave several millivolts on a floating plate over the 25 ns that the
switch is open. At 0.7 um it leaks 0.66 pA/um, which leaves under 1 uV
(test `bootsw-11` reruns the device at ff and 27 C). The body effect of a
source at 0.4 V or more holds it off. The lvt switch leaks 0.0027 pA/um.

The sizing allows 12 fF on TOP and 10 fF on GATE to ground for wiring. The
R/C extraction of the signoff run at commit 497fb14 put 8.6 fF on TOP
towards nets other than BOTTOM and 12.2 fF on GATE. The other devices on
GATE take an allowance of 11.8 fF, fitted to GATE at the top level of
`bootsw_ron` on its own netlist at tt. At commit acba3f0 test `stress-6`
found the bench 6 mV above the fitted figure, and it holds the two within
15 mV. The allowance enters the on-resistance and distortion predictions,
not the gate check.

## 4. Benches

Both benches run the MDAC's phase split at 25 MS/s, with ideal sources and
switches outside the cell.

`bootsw_thd` samples a full-scale sine, 0.6 V plus or minus 0.2 V, of 31
cycles in 64 conversions on the bottom plate, as the MDAC does. At 25 MS/s
that is 12.109 MHz, and at any other rate it stays 31/64 of the rate, just
below Nyquist. The MDAC's switch is sized for 12 MHz at every rate, as the
architecture sets it, so above 25 MS/s the bench drives it beyond the input
it was sized for.
X, the top plate, opens first; the switch opens 0.5 ns later, the plate then
moves to VCM and X holds the sample, loaded by the sub-ADC's 5 fF. The deck
prints each held sample after 4 warm-up conversions. `leerin thd` turns the
record into `thd_db` with leerin's own FFT, which takes harmonics 2 to 9
and refuses a record that leaks more than -60 dBc beside the fundamental.
signoff runs it as the bench's `post` command.

`bootsw_ron` closes the switch once at each of nine levels from 0.4 V to
0.8 V, with 10 mV across it, and reads the current 0.5 ns before the switch
opens. It prints the mean and largest resistance and `ron_flatness_pct`,
the spread over the mean.

Both benches print `gate_stress_v`, the largest voltage from gate to
source, to drain or to body of any transistor with a terminal on GATE or
TOP, over the whole run. `leerin` writes these lines from the cell's device
list in `design.json`, as the ringamp's wake and cycling benches do for its
boosted nets. Each net is read through the bench node of its port or
through its label in the cell, so that the same lines serve the extracted
netlist. A net that is neither stops `leerin size`, and a labelled net
missing from the netlist voids the run (test `stress-5`).

The THD bench runs at reltol 1e-5 with a 50 ps step. Halving the step moved
`thd_db` by 1.5 dB at tt and 1.3 dB at ss -40 C on the bench's own netlist of
commit 497fb14, at figures near -86 dB. At reltol 1e-4 the floor of the
record rose to about -77 dBc. The on-resistance bench selects ngspice's
Sparse solver. With KLU, which signoff selects for every bench, the
extracted switch stopped ngspice with a time step too small as it closed,
at one corner or another for every reltol and gmin tried.

## 5. Choice of variant

The table below gives both variants after R/C extraction at tt and at each
one's worst corner, from `doc/study/bootsw.tcl` at commit 497fb14 (signoff
sim on each variant's own layout). The study predates the gate check of
section 2 and was not rerun at the sizes of section 3.

| Variant | Corner | THD | Flatness | Mean R |
|---------|--------|----:|---------:|-------:|
| lvt | tt | -84.3 dB | 12.2 % | 88.7 Ohm |
| lvt | fs, worst THD | -79.4 dB | 17.7 % | 106.0 Ohm |
| native | tt | -79.8 dB | 8.3 % | 174.5 Ohm |
| native | fs, worst THD | -77.8 dB | 9.2 % | 189.5 Ohm |

The MDAC uses the lvt switch. Its worst THD is 1.6 dB better, its
on-resistance half the native's, so the sampling network settles twice as
fast, and its capacitor is 217 fF smaller. The native switch is flatter,
but its higher resistance more than undoes that at 12 MHz. It also brings a
thick-oxide device and its spacing into the cell.

## 6. Sign-off

`signoff run signoff/mdac1p5.toml` at commit acba3f0 on 2026-12-20 passed
drc, lvs, pex and lef for bootsw on R/C extraction, with a bounding box of
846.04 um2. The planted fault `bootstrap_cap_short`, one metal4 sheet over
both plates' contacts in the layout script, was caught by lvs. Both gate
stress rows were met at every corner (section 7). The THD row, at most
-66 dB, is met at every corner, at worst by 9.5 dB at fs. The table below
gives the stretch rows' figures and the mean on-resistance of that run.

| Corner | THD | Flatness | Mean R |
|--------|----:|---------:|-------:|
| tt | -81.3 dB | 22.7 % | 67.8 Ohm |
| ss_cold | -79.0 dB | 28.1 % | 65.7 Ohm |
| ss_hot | -79.5 dB | 22.6 % | 85.6 Ohm |
| ff_cold | -83.8 dB | 23.7 % | 52.5 Ohm |
| ff_hot | -80.5 dB | 25.4 % | 73.3 Ohm |
| sf | -86.0 dB | 16.5 % | 57.1 Ohm |
| fs | -75.5 dB | 35.4 % | 88.5 Ohm |

The flatness row has no limit.

## 7. Gate stress

Two gating rows hold `gate_stress_v` of `bootsw_thd` and of `bootsw_ron` at
or below 1.8 V at every corner. GATE against the grounded body of MSWITCH
sets the figure. The THD bench reads 13 to 15 mV higher than the
on-resistance bench, whose top level puts IN 5 mV below 0.8 V. The table
below gives both figures from the signoff run of section 6, and the THD
bench's figure at commit 2b74c19, before this sizing (ngspice 45 on the
netlist that signoff extracted at that commit, with the gate stress lines
of commit acba3f0).

| Corner | MIM corner | THD bench | On-resistance bench | THD bench at 2b74c19 |
|--------|------------|----------:|--------------------:|---------------------:|
| tt | nominal | 1.745 V | 1.731 V | 1.826 V |
| ss_cold | high | 1.784 V | 1.772 V | 1.855 V |
| ss_hot | high | 1.769 V | 1.756 V | 1.843 V |
| ff_cold | low | 1.720 V | 1.705 V | 1.808 V |
| ff_hot | low | 1.681 V | 1.666 V | 1.777 V |
| sf | nominal | 1.748 V | 1.735 V | 1.831 V |
| fs | nominal | 1.737 V | 1.724 V | 1.817 V |

The worst corner, ss_cold, keeps 16 mV below the rating.

## 8. Limits of this work

The prediction bounds the tabled corners only. At ss -40 C, its worst
corner, the extracted switch came out 2.9 dB better than predicted, but
fs, which has no conductance table, came out 0.6 dB worse (section 6). The
predicted flatness of 28 to 37 % compares with 17 to 35 % extracted. Test
`bootsw-12` holds the predicted mean resistance within 15 % and the
flatness within 5 points of the bench at tt on the bench's own netlist.

The gate check errs high by design, least at ss -40 C, since it leaves out
the devices on GATE. Its MIM corners and the fringe allowance come from the
kit's model and one extraction, so a layout that moves the wiring of TOP or
GATE needs the extracted figures of section 7 again, not the check alone.
The lower gate costs distortion: 3.9 dB of THD at fs and 3.0 dB at tt
against the lvt figures of section 5.

In the R/C extraction of the signoff run at commit 497fb14 the input bus
reaches some switch fingers through 170 to 300 Ohm of wire, against a mean
on-resistance of 89 Ohm at tt. The THD row is met with it, so the bus was
not redrawn; it was not measured again on the wider switch.

The benches use ideal X and plate switches. The MDAC's own boosted switches
and its Cs and Cf array come with the MDAC cell.
