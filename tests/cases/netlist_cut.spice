* cut short: no .ends
.subckt cell VDD VSS A Y
XM1 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
