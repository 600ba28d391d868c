* A small extracted slice: two lines A and B, an inner node, the supplies
.subckt small A B VDD
+ VSS
X0 A inner VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
C0 A B 1e-15
C1 b a 2f
C2 A inner 4e-15
C3 A VSS 5e-16
C4 inner other 7e-15
C5 B VDD 1.5e-15
C6 B B 9e-15
C7 VDD VSS 2.5e-15
C8 inner
+ VDD 0.25f
.ends
