* each device just past one limit
.subckt cell VDD VSS A Y
XM1 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.14 W=0.42 nf=1 m=1
XM2 Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.34 W=0.84 nf=1 m=1
XM3 Y A VSS VSS sky130_fd_pr__nfet_03v3_nvt L=0.69 W=0.42 nf=1 m=1
XM4 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.41 nf=1 m=1
XC1 Y VSS sky130_fd_pr__cap_mim_m3_1 W=1.99 L=2 m=1
.ends
