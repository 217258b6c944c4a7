* a footer on the wrong enable and a pfet-only path
.subckt cell VDD VSS EN ENB A Y
XM1 Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 m=1
XM2 Y A F VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XM3 F ENB VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
.ends
