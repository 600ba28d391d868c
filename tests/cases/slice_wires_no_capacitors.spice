* Extracted without capacitance
.subckt small A B VDD VSS
X0 A B VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
.ends
