v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -30 80 -30 {}
L 4 -80 30 80 30 {}
L 4 -80 -30 -80 30 {}
L 4 80 -30 80 30 {}
T {@symname} -60 -60 0 0 0.25 0.25 {}
T {@name} 60 35 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=PRE_b dir=in}
L 4 -100 -10 -80 -10 {}
T {PRE_b} -75 -16 0 0 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=RBL dir=inout}
L 4 80 -10 100 -10 {}
T {RBL} 75 -16 0 1 0.2 0.2 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=VDD dir=inout}
L 4 0 -50 0 -30 {}
T {VDD} 4 -28 0 0 0.2 0.2 {}
