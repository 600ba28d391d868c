v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -30 80 80 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=PRE_b dir=in}
L 4 -100 -10 -80 -10 {}
T {PRE_b} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=CLAMP_b dir=in}
L 4 -100 10 -80 10 {}
T {CLAMP_b} -75 4 0 0 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=VREF dir=inout}
L 4 80 -10 100 -10 {}
T {VREF} 75 -16 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=REF dir=inout}
L 4 80 10 100 10 {}
T {REF} 75 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=VDD dir=inout}
L 4 80 30 100 30 {}
T {VDD} 75 24 0 1 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=VSS dir=inout}
L 4 80 50 100 50 {}
T {VSS} 75 44 0 1 0.2 0.2 {}
T {@symname} 0 85 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -45 0 0 0.2 0.2 {hcenter=true}
