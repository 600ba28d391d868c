v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -30 80 40 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=PRE_b dir=in}
L 4 -100 -10 -80 -10 {}
T {PRE_b} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=CLAMP_b dir=in}
L 4 -100 10 -80 10 {}
T {CLAMP_b} -75 4 0 0 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=RBL dir=inout}
L 4 80 -10 100 -10 {}
T {RBL} 75 -16 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=VDD dir=inout}
L 4 80 10 100 10 {}
T {VDD} 75 4 0 1 0.2 0.2 {}
T {@symname} 0 45 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -45 0 0 0.2 0.2 {hcenter=true}
