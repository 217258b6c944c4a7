** bootsw_switch  Bootstrapped switch conductance per um against VGS and level
* The first line is a title; leerin::spice::run adds the corner's models.
* Both devices conduct 10 mV about the level with their body at ground.
.param level=0.6 vgs=1.0
Vlow low 0 {level - 0.005}
Vgate gate 0 {level + vgs}
Vlvt highl 0 {level + 0.005}
Vsensel highl drainl 0
XL drainl gate low 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=4 nf=1
Vnative highn 0 {level + 0.005}
Vsensen highn drainn 0
XN drainn gate low 0 sky130_fd_pr__nfet_03v3_nvt l=0.7 w=4 nf=1
.control
foreach level 0.4 0.5 0.6 0.7 0.8
  foreach vgs 0.8 0.9 1.0 1.1 1.2
    alterparam level=$level
    alterparam vgs=$vgs
    reset
    op
    let lvt = i(vsensel) / 0.01 / 4 * 1e6
    let native = i(vsensen) / 0.01 / 4 * 1e6
    echo level $level vgs $vgs lvt_us_per_um $&lvt native_us_per_um $&native
  end
end
.endc
.end
