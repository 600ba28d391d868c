* A capacitor line cut short
.subckt small A B VDD VSS
C0 A B 1e-15
C1 A 2e-15
.ends
