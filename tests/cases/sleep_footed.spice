* every path passes an nfet_01v8_lvt footer on EN; a pfet footer does not count
.subckt cell VDD VSS EN ENB A Y
XM1 Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 m=1
XM2 Y A F VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XM3 F EN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XM4 Z A VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 m=1
XM5 Z EN G VSS sky130_fd_pr__nfet_03v3_nvt L=0.9 W=0.42 nf=1 m=1
XM6 G EN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XC1 VDD VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=1
.ends
