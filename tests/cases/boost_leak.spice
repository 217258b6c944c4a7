** boost_leak  Leakage off a boosted gate line at 1.5 V
* The first line is a title; leerin::spice::run adds the corner's models.
* The driver nfet, L 0.15 um, stands off the line with its gate and source
* at ground; the precharge pfet, L 0.5 um, sits in the line's n-well with
* its gate on the line and its drain at VDD, as MDRIVEAN and MBOOSTA do
* while the line is lifted. Drain and source areas are those of the
* layout, 0.29 um2 per um of width. gmin lowered so that it does not hide
* the current.
.option gmin=1e-15
Vline line 0 1.5
Vvdd vdd 0 1.2
Vsensen line drainn 0
XN drainn 0 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vsensep line sourcep 0
XP vdd sourcep sourcep line sky130_fd_pr__pfet_01v8_lvt l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.control
op
let nfet_na_per_um = i(vsensen) / 4 * 1e9
let pfet_na_per_um = i(vsensep) / 4 * 1e9
print nfet_na_per_um pfet_na_per_um
.endc
.end
