* a replica whose footer sits on the boosted gate line, not on EN
.subckt cell VDD VSS EN ENB VCM GATEA
XMREPIP AREP VCM VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=3.75 nf=1 m=1
XMREPIN AREP VCM SREP VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2.15 nf=1 m=1
XMREPF SREP GATEA VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.8 nf=1 m=1
XMTRIPP TRIP TRIP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.84 nf=1 m=1
XMTRIPN TRIP TRIP FTRIP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMTRIPF FTRIP EN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.86 nf=1 m=1
.ends
