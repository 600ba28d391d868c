v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 100 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=TM dir=in}
L 4 -100 0 -80 0 {}
T {TM} -75 -6 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=VLOW dir=inout}
L 4 80 0 100 0 {}
T {VLOW} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=VDD dir=inout}
L 4 80 20 100 20 {}
T {VDD} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=VDDH dir=inout}
L 4 80 40 100 40 {}
T {VDDH} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=VNEG dir=inout}
L 4 80 60 100 60 {}
T {VNEG} 75 54 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=VSS dir=inout}
L 4 80 80 100 80 {}
T {VSS} 75 74 0 1 0.2 0.2 {}
T {@symname} 0 105 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -35 0 0 0.2 0.2 {hcenter=true}
