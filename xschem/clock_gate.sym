v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 60 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=CLK dir=in}
L 4 -100 0 -80 0 {}
T {CLK} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=WE dir=in}
L 4 -100 20 -80 20 {}
T {WE} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=RE dir=in}
L 4 -100 40 -80 40 {}
T {RE} -75 34 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=GCLK dir=out}
L 4 80 0 100 0 {}
T {GCLK} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=VDD dir=inout}
L 4 80 20 100 20 {}
T {VDD} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=VSS dir=inout}
L 4 80 40 100 40 {}
T {VSS} 75 34 0 1 0.2 0.2 {}
T {@symname} 0 65 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -35 0 0 0.2 0.2 {hcenter=true}
