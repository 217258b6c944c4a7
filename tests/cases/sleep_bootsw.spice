* bootstrapped switch in sleep, CK low: MGATE just short of the standoff length
.subckt cell VDD VSS CK IN OUT
XMSWITCH OUT GATE IN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=25 nf=7 m=1
XMBOTTOM BOTTOM GATE IN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6.25 nf=2 m=1
XMDISCHARGE BOTTOM CKB VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 m=1
XMCHARGE VDD GATE TOP TOP sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 m=1
XMGATE GATE GATEP TOP TOP sky130_fd_pr__pfet_01v8_lvt L=0.99 W=4 nf=1 m=1
XMPULL GATEP GATE VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 m=1
XMTURN GATEP CK BOTTOM VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 m=1
XMRELIEF GATE VDD STACK VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
XMOFF STACK CKB VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
XMINVP CKB CK VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 m=1
XMINVN CKB CK VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5 nf=1 m=1
XCBOOT TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 W=16.2 L=16.2 m=1
.ends
