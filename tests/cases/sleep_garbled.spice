* a pfet on ENB whose length is not a number
.subckt cell VDD VSS EN ENB
XM1 Y ENB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=long W=0.84 nf=1 m=1
XM2 Y ENB VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
.ends
