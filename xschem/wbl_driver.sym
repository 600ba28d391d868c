v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=DB dir=in}
L 4 -80 0 -60 0 {}
T {DB} -55 -4 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=WBL dir=out}
L 4 60 0 80 0 {}
T {WBL} 55 -4 0 1 0.2 0.2 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
L 4 0 -60 0 -40 {}
T {VDD} 4 -36 0 0 0.2 0.2 {}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
L 4 0 40 0 60 {}
T {VSS} 4 24 0 0 0.2 0.2 {}
T {@symname} -40 -20 0 0 0.25 0.25 {}
T {@name} 65 -52 0 0 0.2 0.2 {}
