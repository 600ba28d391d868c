* A capacitor whose value is not a number
.subckt small A B VDD VSS
C0 A B one
.ends
