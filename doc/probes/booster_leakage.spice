** booster_leakage  Off currents of the booster devices, one device each
* The first line is a title; leerin::spice::run adds the corner's models.
* Drivers on ENB in sleep: gate, source and body at VDD, drain (line) at 0.
* Pull-downs on EN in sleep: gate, source and body at 0, drain at a boosted
* 1.55 V. Precharge pfets while boosted: gate, source and body at 1.55 V,
* drain at VDD. Each current is read where it leaves its source.
VDD vdd 0 1.2
VBOOST boosted 0 1.55
VD1 d1 0 0
VD2 d2 0 0
VS3 s3 0 0
VS4 s4 0 0
VS5 s5 boosted 0
VS6 s6 boosted 0
XDRIVER d1 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 nf=1
XWIDE d2 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1
XPULL boosted s3 s3 s3 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1
XPULLLONG boosted s4 s4 s4 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1
XPRE vdd s5 s5 s5 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 nf=1
XPRELONG vdd s6 s6 s6 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1
.control
op
let driver_na = 1e9 * i(vd1)
let wide_driver_na = 1e9 * i(vd2)
let pull_down_na = 1e9 * i(vs3)
let long_pull_down_na = 1e9 * i(vs4)
let precharge_na = -1e9 * i(vs5)
let long_precharge_na = -1e9 * i(vs6)
print driver_na wide_driver_na pull_down_na long_pull_down_na precharge_na long_precharge_na
.endc
.end
