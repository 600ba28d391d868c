v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 -80 50 80 50 {}
L 4 -80 -50 -80 50 {}
L 4 80 -50 80 50 {}
T {@symname} -60 -80 0 0 0.25 0.25 {}
T {@name} 60 55 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=SAE dir=in}
L 4 -100 -30 -80 -30 {}
T {SAE} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=RBL dir=in}
L 4 -100 -10 -80 -10 {}
T {RBL} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=REF dir=in}
L 4 -100 10 -80 10 {}
T {REF} -75 4 0 0 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=ONE_b dir=out}
L 4 80 -30 100 -30 {}
T {ONE_b} 75 -36 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=ZERO_b dir=out}
L 4 80 -10 100 -10 {}
T {ZERO_b} 75 -16 0 1 0.2 0.2 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
L 4 0 -70 0 -50 {}
T {VDD} 4 -48 0 0 0.2 0.2 {}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
L 4 0 50 0 70 {}
T {VSS} 4 34 0 0 0.2 0.2 {}
