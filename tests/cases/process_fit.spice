** process_fit  Drain currents of single 5/0.5 lvt devices, |VDS| 1.2 V
* The first line is a title; leerin::spice::run adds the corner's models.
Vd drain 0 1.2
Vs supply 0 1.2
Vn gaten 0 0.8
Vp gatep 0 0.4
XN drain gaten 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 nf=1
XP 0 gatep supply supply sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 nf=1
.control
op
let in_low = -i(vd)
let ip_low = -i(vs)
print in_low ip_low
alter vn dc=1.2
alter vp dc=0
op
let in_high = -i(vd)
let ip_high = -i(vs)
print in_high ip_high
.endc
.end
