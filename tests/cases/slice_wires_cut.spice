* A netlist that stops inside its subcircuit
.subckt small A B VDD VSS
C0 A B 1e-15
