# leerin

leerin sizes, draws and characterises ring amplifiers for the 1.5-bit MDAC of
a burst-mode pipelined ADC on SKY130 at 1.2 V. The ringamp is powered only in
the amplify phase. leerin is a Tcl program that writes xschem schematics,
simulates with ngspice 45 and draws layout with Magic 8.3.

## 1. Set-up and use

On a fresh machine of the project's kind, two commands do everything.

| Command | Result |
|---------|--------|
| `make` | Sizes the ringamp and its input switch into `build/ra1` with the default options, draws both layouts and writes their reduced R/C netlists |
| `make test` | Runs tcltest and, beside it in the background, `signoff run signoff/mdac1p5.toml`, and ends with a line `N passed, N failed` |

`make test` writes tcltest's output to `build/test/tcltest.out` and
signoff's to `build/test/signoff.out`, and signoff keeps its report and
every tool's log under `build/signoff/mdac1p5/`. Held to 2 cores, `.ci/run`
on a clean clone took 2029 s at commit 071dd51, almost all of it signoff,
while tcltest ran beside it for 21 minutes (Simulation Budget, section 4).
`.ci/run` installs what the tests use and then calls `make test`.

## 2. Tools the project needs

The table below lists the tools that leerin and its sign-off call. All but
tcllib come with the machine.

| Tool | Use |
|------|-----|
| tclsh 8.6 with tcllib | leerin itself and its tests |
| xschem | schematics and netlists |
| ngspice 45 | simulation |
| Magic 8.3 | layout, GDS and LEF, and signoff's extraction |
| netgen | signoff's LVS |
| KLayout | signoff's DRC with the kit's deck |
| `signoff` | the project's sign-off |
| sky130A under `$PDK_ROOT` | devices and models |

`signoff` is the project's sign-off command. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
stands on the pending list `signoff/pending`.

## 3. Commands

The table below lists the commands built so far. Flags in brackets are
optional and show their defaults.

| Command | Result |
|---------|--------|
| `bin/leerin size ringamp [-stage mdac1p5] [-cs 200f] [-fs 25meg] [-vdd 1.2] [-switch lvt\|native] [-out build/ra1]` | Sizes the ringamp and the MDAC's bootstrapped input switch, records the switch variant, and writes `design.json`, `report.md`, the xschem schematics and symbols, the netlists, and the wake, cycling, THD and on-resistance benches |
| `bin/leerin size bootsw [-cs 400f] [-fin 12meg] [-switch lvt\|native] [-fs 25meg] [-vdd 1.2] [-out build/bootsw]` | Sizes a bootstrapped switch on its own and writes its folder with the same views and its two benches |
| `bin/leerin layout DIR` | Draws every cell of the folder with Magic and writes `.mag`, GDS and LEF under `layout/` |
| `bin/leerin extract DIR` | Extracts each drawn cell's GDS with Magic's resistance extraction and writes the reduced R/C netlist that the sign-off simulates under `netlist/rcx/` |
| `bin/leerin thd LOG` | Prints the THD of the record that a `bootsw_thd` run wrote into its log, from leerin's own FFT |
| `bin/leerin -h`, `bin/leerin --help` | Prints the usage, with every flag of `size` |

`size ringamp` also takes `[-input_length L] [-output_nlength L]
[-output_plength L] [-output_nwidth W] [-output_pwidth W]
[-resistor_nlength L] [-resistor_nwidth W]`, the lengths and widths of the
devices that the sizing would otherwise choose.

Values take SPICE suffixes and may end in their unit, as SPICE reads them:
`200fF`, `1.2V` and `25megHz` are read as 200 fF, 1.2 V and 25 MHz, while
`25MHz` is 25 mHz, because SPICE takes M for milli, and a bare `1F` is
1 fF. A unit of another quantity, such as `200fV` for a capacitor, is
refused.

The table below gives the exit status of each outcome.

| Status | Outcome |
|-------:|---------|
| 0 | Done |
| 1 | A tool failed, such as xschem or Magic, and earlier results stay |
| 2 | Refused in one line that names the option or key, the value as typed and what is allowed, with earlier results untouched |
| 3 | `size ringamp` wrote the folder, but the sizing's own prediction misses a figure that the specification's table binds |

A value that the sizing cannot meet is refused with the option's range and
the reason at that value, for example
`-cs '50f' is outside 127.9f to 510.7f (sampling capacitor per side): no
input pair meets the 8.5 mV offset target`. Section 4 gives the ranges.

The bound figures that `size ringamp` predicts are the settling time to
1 mV at tt and at ss and -40 C, each against the amplify phase, and the
average supply current against the specification's 200 uA. A predicted miss
prints one line a figure, such as `leerin: predicted miss: settling to 1 mV
at ss -40 C 34.77ns against 18ns, the amplify phase` for `-vdd 1.1`, and
`report.md` lists it under its own heading. At the defaults the forecast
at ss and -40 C is 24.46 ns, because the ringamp still rings there, so
`size ringamp` exits 3. `make` goes on past that status, and the miss
stands in `signoff/pending`.

`leerin extract` refuses a folder without layouts, or one whose GDS is
older than its `design.json`, in one line with exit status 2, and so a GDS
that Magic cannot read. The netlist keeps the schematic's port order and
net names, and a net's other pieces are named `NET__piece`. Magic's
resistance extraction gives every resistor, which costs five to six times
the simulation time of a lumped netlist (Simulation Budget, section 2).
leerin keeps the resistance that matters. A signal net's pieces across
less than 20 ohm become one node, a node whose time constant lies under
1 ps goes in favour of a mesh between its neighbours that is exact at DC,
weak mesh resistors go, and each body joins its rail. Every resistor of
the rails stays, because their sub-ohm pieces add up along a rail. The
study of Extraction of the Ringamp compares the result with signoff's full
R/C netlist at four corners; it lies within the architecture's allowances
at ff_hot, where the output settles, and not at the three corners where
the output still rings.

`leerin layout` checks every value that it reads from `design.json` before
Magic runs. A bad one fails with exit status 2 in one line that names its
key, such as `devices[0].w 'banana' is not a number`, and leaves no new
layout behind. A device that Magic cannot draw, such as one tied to a body
that the layout does not give it, fails in Magic with exit status 1 and also
keeps the earlier layout.

## 4. Ranges of the options

The sizing itself sets each numeric option's range. With the other options
held, leerin searches for the least and the greatest value that still
sizes, to four digits, and the reason just beyond each end is the sizing's
own. A length or width is searched within its device's limits. The ranges
therefore move with the other options, and a refusal gives the range that
holds for the options as typed.

The table below gives the ranges at the defaults of the other options, as
`leerin::cli::ranges` found them in a run of 2026-12-20 at commit de4927b
(test `range-1` sizes both ends and the middle of each, and `range-2` is
refused just past each end).

| Option | Range | Below the least value | Above the greatest value |
|--------|-------|-----------------------|--------------------------|
| `size ringamp -cs` | 127.9f to 340f | No input pair meets the 8.5 mV offset target, because its gate capacitance lowers beta faster than its area lowers the offset | No lvt input switch up to 60 um meets the -76 dB second-harmonic goal on 2 Cs |
| `size ringamp -fs` | 189.3k to 118meg | A boosted gate line loses more than 50 mV at ff and 85 C over the power-down phase | The output stage's footer MF3 needs more than 100 um |
| `size ringamp -vdd` | 1.033 to 1.318 | The input switch's bootstrap capacitor needs a MIM side over 30 um | The input switch's VGS leaves its conductance table, 0.8 V to 1.2 V |
| `-input_length` | 350nm to 4.761um | The least L of pfet_01v8_lvt | B1* falls below 0.3 V, out of the C_SMALL switch table at ss and -40 C |
| `-output_nlength` | 150nm to 20um | The least L of nfet_01v8_lvt | The greatest L of nfet_01v8_lvt |
| `-output_plength` | 350nm to 20um | The least L of pfet_01v8_lvt | The greatest L of pfet_01v8_lvt |
| `-output_nwidth` | 420nm to 33.33um | The least W of nfet_01v8_lvt | The second stage's M2N needs more than 100 um |
| `-output_pwidth` | 420nm to 11.9um | The least W of pfet_01v8_lvt | The second stage's M2P needs more than 100 um |
| `-resistor_nlength` | 700nm to 900nm | The least L of nfet_03v3_nvt in a sleep path | The greatest L of nfet_03v3_nvt in a sleep path |
| `-resistor_nwidth` | 420nm to 24.68um | The least W of nfet_03v3_nvt | The stage-2 footer MF2 needs more than 100 um |
| `size bootsw -cs` | 1.26f to 680f | The least switch, 0.5 um, already meets the distortion and settling goals, so nothing sizes it | No lvt switch up to 60 um meets the -76 dB second-harmonic goal |
| `size bootsw -fin` | above 0 to 20.4meg | No lower end | No lvt switch up to 60 um meets the -76 dB second-harmonic goal |
| `size bootsw -fs` | 1.709k to 2.242G | The off switch leaks more than 0.1 mV onto a floating plate at ff and 27 C over its off phase | No lvt switch up to 60 um settles a full-scale step to 0.1 mV within the sample phase |
| `size bootsw -vdd` | 1.033 to 1.318 | The bootstrap capacitor needs a MIM side over 30 um | The switch's VGS at tt leaves its conductance table, 0.8 V to 1.2 V |

The lower ends of `-fs` come from leakage that the sizing takes at one
corner, ff and 85 C for the boosted lines and ff and 27 C for the switch,
and leave out the junction of the n-wells. The upper end of the switch's
`-fs` is where settling alone would bind; the ringamp ends far below it.
