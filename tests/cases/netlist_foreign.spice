* an ideal element and a device that is not one of the four
.subckt cell VDD VSS A Y
R1 Y A 10k
XM1 Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XM2 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 nf=1 m=1
XM3 Y A VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
.ends
