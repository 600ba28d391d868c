v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 -80 40 80 40 {}
L 4 -80 -40 -80 40 {}
L 4 80 -40 80 40 {}
T {@symname} -60 -70 0 0 0.25 0.25 {}
T {@name} 60 45 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=ONE_b dir=in}
L 4 -100 -20 -80 -20 {}
T {ONE_b} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=ZERO_b dir=in}
L 4 -100 0 -80 0 {}
T {ZERO_b} -75 -6 0 0 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=DOUT dir=out}
L 4 80 -20 100 -20 {}
T {DOUT} 75 -26 0 1 0.2 0.2 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
L 4 0 -60 0 -40 {}
T {VDD} 4 -38 0 0 0.2 0.2 {}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
L 4 0 40 0 60 {}
T {VSS} 4 24 0 0 0.2 0.2 {}
