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

GATE, TOP and BOTTOM are labelled on metal in the top cell, so that signoff
reaches them under a planted fault.

## 2. Operation

With CK low an inverter drives CKB high. MDISCHARGE grounds BOTTOM, the
capacitor's lower plate, and MCHARGE charges TOP to VDD. MOFF, below
MRELIEF, holds GATE at ground, so the switch sees a VGS of -0.4 V or less.
MPULL holds GATEP at VDD, so MGATE stands off TOP.

When CK rises, MTURN pulls GATEP down to BOTTOM. MGATE then joins GATE to
TOP, and MBOTTOM ties BOTTOM to IN, so GATE rides one capacitor voltage
above the input. The capacitor shares its charge with the switch gates and
with the parasitics of TOP and GATE. The parasitics to ground, and the gate
overlaps that held the input while the switch was off, make VGS fall as the
input rises. The sizing picks the largest MIM square on the 50 nm grid
that keeps GATE at or below 1.8 V, the rating of the 01v8 devices, at the
top of the input range.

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
The table below gives both variants as `leerin size ringamp -switch` wrote
them at commit 497fb14.

| Quantity | lvt | native |
|----------|----:|-------:|
| Switch device | nfet_01v8_lvt | nfet_03v3_nvt |
| Switch W / L | 25.0 / 0.15 um | 24.0 / 0.7 um |
| Bootstrap capacitor | 549.5 fF | 766.5 fF |
| VGS at 0.4 V and 0.8 V input | 1.029 V, 1.000 V | 1.020 V, 1.000 V |
| Worst predicted second harmonic, ss 85 C | -76.0 dB | -76.2 dB |

The native switch takes L of 0.7 um. At 0.5 um it leaked 5.3 nA/um at ff and
27 C with its gate at ground and its terminals at 0.4 V and 0.8 V, which
would leave several millivolts on a floating plate over the 25 ns that the
switch is open. At 0.7 um it leaks 0.66 pA/um, which leaves under 1 uV
(test `bootsw-11` reruns the device at ff and 27 C). The body effect of a
source at 0.4 V or more holds it off. The lvt switch leaks 0.0027 pA/um.

The sizing allows 12 fF on TOP and 10 fF on GATE to ground. The R/C
extraction of the signoff run at commit 497fb14 put 8.6 fF on TOP towards
nets other than BOTTOM and 12.2 fF on GATE. Another 24.7 fF lies between TOP
and BOTTOM, beside the capacitor, where it adds to the boost.

## 4. Benches

Both benches run the MDAC's phase split at 25 MS/s, with ideal sources and
switches outside the cell.

`bootsw_thd` samples a full-scale sine, 0.6 V plus or minus 0.2 V, of 31
cycles in 64 conversions (12.109 MHz) on the bottom plate, as the MDAC does.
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
sim on each variant's own layout).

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

`signoff run signoff/mdac1p5.toml` at commit 497fb14 passed drc, lvs, pex
and lef for bootsw on R/C extraction, with a bounding box of 831.36 um2. The
planted fault `bootstrap_cap_short`, one metal4 sheet over both plates'
contacts in the layout script, was caught by lvs. Both stretch rows printed
a figure at every corner, the same as the study's lvt runs. The THD row, at
most -66 dB, is met at every corner, at worst by 13.4 dB at fs. The table
below gives the corners that section 5 leaves out.

| Corner | THD | Flatness |
|--------|----:|---------:|
| ss_cold | -81.9 dB | 15.4 % |
| ss_hot | -80.4 dB | 13.2 % |
| ff_cold | -85.9 dB | 11.3 % |
| ff_hot | -83.8 dB | 12.7 % |
| sf | -88.1 dB | 9.4 % |

The flatness row has no limit.

## 7. Limits of this work

The prediction is conservative. It put the lvt switch's worst second
harmonic at -76.0 dB where the extracted switch gave -79.4 dB, and its
flatness at 17 to 26 % where the extraction gave 9 to 18 %. Test
`bootsw-12` holds the predicted mean resistance within 15 % and the
flatness within 5 points of the bench at tt on the bench's own netlist.

In the R/C extraction of the signoff run at commit 497fb14 the input bus
reaches some switch fingers through 170 to 300 Ohm of wire, against a mean
on-resistance of 89 Ohm at tt. The THD row
is met with it, so the bus was not redrawn.

The benches use ideal X and plate switches. The MDAC's own boosted switches
and its Cs and Cf array come with the MDAC cell.
