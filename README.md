# leerin

leerin sizes, draws and characterises ring amplifiers for the 1.5-bit MDAC of
a burst-mode pipelined ADC on SKY130 at 1.2 V. The ringamp is powered only in
the amplify phase. leerin is a Tcl program that writes xschem schematics,
simulates with ngspice 45 and draws layout with Magic 8.3.

## 1. Set-up and use

On a fresh machine of the project's kind, two commands do everything.

| Command | Result |
|---------|--------|
| `make` | Sizes the ringamp and its input switch into `build/ra1` with the default options and draws both layouts |
| `make test` | Runs tcltest and, beside it in the background, `signoff run signoff/mdac1p5.toml`, and ends with a line `N passed, N failed` |

`.ci/run` installs what the tests use and then calls `make test`.

## 2. Tools the project needs

The table below lists the tools that leerin calls. All but tcllib come with
the machine.

| Tool | Use |
|------|-----|
| tclsh 8.6 with tcllib | leerin itself and its tests |
| xschem | schematics and netlists |
| ngspice 45 | simulation |
| Magic 8.3 | layout, GDS and LEF |
| `signoff` | the project's sign-off |
| sky130A under `$PDK_ROOT` | devices and models |

`signoff` is the project's sign-off command. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
stands on the pending list `signoff/pending`.

## 3. Commands

The table below lists the commands built so far.

| Command | Result |
|---------|--------|
| `bin/leerin size ringamp -stage mdac1p5 -cs 200f -fs 25e6 -vdd 1.2 [-switch lvt\|native] -out build/ra1` | Sizes the ringamp and the MDAC's bootstrapped input switch, records the switch variant, and writes `design.json`, `report.md`, the xschem schematics and symbols, the netlists, and the wake, cycling, THD and on-resistance benches |
| `bin/leerin size bootsw -cs 400f -fin 12e6 -switch lvt\|native [-out build/bootsw]` | Sizes a bootstrapped switch on its own and writes its folder with the same views and its two benches |
| `bin/leerin layout build/ra1` | Draws every cell of the folder with Magic and writes `.mag`, GDS and LEF under `layout/` |
| `bin/leerin thd LOG` | Prints the THD of the record that a `bootsw_thd` run wrote into its log, from leerin's own FFT |

Values take SPICE suffixes. An error names the option and its allowed range
in one line and leaves earlier results untouched. `leerin layout` checks every
value that it reads from `design.json` before Magic runs. A bad one fails
with exit status 2 in one line that names its key, such as
`devices[0].w 'banana' is not a number`, and leaves no new layout behind.
A device that Magic cannot draw, such as one tied to a body that the layout
does not give it, fails in Magic with exit status 1 and also keeps the
earlier layout.
