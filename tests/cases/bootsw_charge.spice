** bootsw_charge  Gate charge per um of the switch devices from off to on
* The first line is a title; leerin::spice::run adds the corner's models.
* Source and drain sit at the level, the body at ground; the gate ramps
* from ground, where the switch was off, to 2 V in 20 ns.
.param level=0.6
Vlow low 0 {level}
Vlvt gatel 0 pwl(0 0 1n 0 21n 2.0)
XL low gatel low 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=4 nf=1
Vnative gaten 0 pwl(0 0 1n 0 21n 2.0)
XN low gaten low 0 sky130_fd_pr__nfet_03v3_nvt l=0.7 w=4 nf=1
.control
foreach level 0.4 0.5 0.6 0.7 0.8
  alterparam level=$level
  reset
  tran 5p 21n
  let lvt = -integ(i(vlvt)) / 4 * 1e15
  let native = -integ(i(vnative)) / 4 * 1e15
  foreach vgs 0.8 0.9 1.0 1.1 1.2
    let reach = 1e-9 + ($level + $vgs) / 2.0 * 20e-9
    meas tran lvt_q find lvt at=$&reach
    meas tran native_q find native at=$&reach
    echo level $level vgs $vgs lvt_fc_per_um $&lvt_q native_fc_per_um $&native_q
  end
end
.endc
.end
