** bootsw_off  Off current of the switch devices in the hold phase
* The first line is a title; leerin::spice::run adds the corner's models.
* Gate at ground, the lower terminal at the bottom of the input range and
* the other at its top; gmin lowered so that it does not hide the current.
.option gmin=1e-15
Vlow low 0 0.4
Vhigh high 0 0.8
Vsensel high drainl 0
XL drainl 0 low 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=4 nf=1
Vsensen high drainn 0
XN drainn 0 low 0 sky130_fd_pr__nfet_03v3_nvt l=0.7 w=4 nf=1
.control
op
let lvt_pa_per_um = i(vsensel) / 4 * 1e12
let native_pa_per_um = i(vsensen) / 4 * 1e12
print lvt_pa_per_um native_pa_per_um
.endc
.end
