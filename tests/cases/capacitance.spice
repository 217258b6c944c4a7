* deliberate test input: capacitors on three nodes, Magic's forms
X0 AP INP VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.5 pd=4 as=0.5 ps=4 w=3.74 l=0.5
C0 AP VSS 2.5f
C1 AP BPP 1.5e-15
C2 BPP VDD 0.25f **FLOATING
c3 bnp AP 750a
