* two devices within their limits
.subckt cell VDD VSS A Y
XM1 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XM2 Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35
+ W=0.84 nf=1 m=1
XC1 Y VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=1
.ends
