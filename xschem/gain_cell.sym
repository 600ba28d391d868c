v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=WWL dir=in}
L 4 -80 -40 -60 -40 {}
T {WWL} -55 -44 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=WBL dir=inout}
L 4 -80 -20 -60 -20 {}
T {WBL} -55 -24 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=RWL dir=in}
L 4 -80 20 -60 20 {}
T {RWL} -55 16 0 0 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=RBL dir=inout}
L 4 60 -40 80 -40 {}
T {RBL} 55 -44 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=VNEG dir=inout}
L 4 60 20 80 20 {}
T {VNEG} 55 16 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=VSS dir=inout}
L 4 60 40 80 40 {}
T {VSS} 55 36 0 1 0.2 0.2 {}
T {@symname} -40 -6 0 0 0.25 0.25 {}
T {@name} 65 -72 0 0 0.2 0.2 {}
