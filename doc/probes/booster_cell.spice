** booster_cell  One gate booster of the ringamp with lumped wiring
* The first line is a title; leerin::spice::run adds the corner's models.
* GATEA's booster: CBOOST on EN, a reservoir to ground, the precharge pfet,
* the driver pair on ENB and two C_SMALL switch gates at mid-rail. The
* .param line sets the driver width, the MIM sides, the lengths of the
* pull-down and the precharge pfet and the wiring; an edit deletes the
* reservoir. The read-outs cover the third wake edge at 101 ns and its
* amplify phase.
.param wdrv=0.84 side=4.15 rwidth=4.15 rlength=2 ldown=0.5 lpre=1 cwb=12.4f cwg=8f
VDD vdd 0 1.2
VEN en 0 pulse(0 1.2 21n 0.1n 0.1n 17.9n 40n)
VENB enb 0 pulse(1.2 0 21n 0.1n 0.1n 17.9n 40n)
VMID mid 0 0.6
XBOOST boost en sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
XRES boost 0 sky130_fd_pr__cap_mim_m3_1 w={rwidth} l={rlength}
XPRE vdd gate boost boost sky130_fd_pr__pfet_01v8_lvt w=0.42 l={lpre}
XDRIVEP gate enb boost boost sky130_fd_pr__pfet_01v8_lvt w={wdrv} l=1
XDRIVEN gate enb 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l={ldown}
XS1 mid gate mid 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XS2 mid gate mid 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
CWB boost 0 {cwb}
CWG gate 0 {cwg}
.control
set num_threads=1
tran 5p 140n
let across = v(boost) - v(gate)
meas tran boost_peak max v(boost) from=100n to=102n
meas tran line_level find v(gate) at=118n
meas tran line_dip min v(gate) from=100n to=102n
meas tran largest max across from=100n to=102n
meas tran boost_before find v(boost) at=100.9n
print boost_peak line_level line_dip largest boost_before
.endc
.end
