** device_cap  Gate and drain-junction capacitance of one biased nfet
* The first line is a title; leerin::spice::run adds the corner's models.
Vd drain 0 0.6
Vg gate 0 0.6
XN drain gate 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 pd=10.58 as=1.45 ps=10.58
.control
op
let cgg_ff = 1e15 * @m.xn.msky130_fd_pr__nfet_01v8_lvt[cgg]
let cbd_ff = 1e15 * @m.xn.msky130_fd_pr__nfet_01v8_lvt[capbd]
print cgg_ff cbd_ff
.endc
.end
