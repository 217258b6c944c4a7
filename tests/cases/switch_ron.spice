** switch_ron  Transmission gate on-resistance at one node level
* The first line is a title; leerin::spice::run adds the corner's models.
.param level=0.8 gate=1.56 wn=0.42 wp=0.46
Vn node 0 {level + 0.01}
Vsense node drive 0
Vother other 0 {level}
Vgate gate 0 {gate}
Vbody body 0 1.2
XN drive gate other 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w={wn} nf=1
XP drive 0 other body sky130_fd_pr__pfet_01v8_lvt l=0.35 w={wp} nf=1
.control
op
let ron_kohm = 0.01 / i(vsense) / 1000
print ron_kohm
.endc
.end
