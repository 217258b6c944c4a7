* gate drivers of a boosted line: one pfet on ENB short of the standoff length
.subckt cell VDD VSS EN ENB
XMBOOSTA VDD GATEA BOOSTA BOOSTA sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 nf=1 m=1
XMDRIVEAP GATEA ENB BOOSTA BOOSTA sky130_fd_pr__pfet_01v8_lvt L=1 W=0.84 nf=1 m=1
XMDRIVEAN GATEA ENB VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.42 nf=1 m=1
XMBOOSTS VDD GATES BOOSTS BOOSTS sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 nf=1 m=1
XMDRIVESP GATES ENB BOOSTS BOOSTS sky130_fd_pr__pfet_01v8_lvt L=0.99 W=0.84 nf=1 m=1
XMDRIVESN GATES ENB VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.42 nf=1 m=1
.ends
