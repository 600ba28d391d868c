v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 360 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=A0 dir=in}
L 4 -100 0 -80 0 {}
T {A0} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=A1 dir=in}
L 4 -100 20 -80 20 {}
T {A1} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=A2 dir=in}
L 4 -100 40 -80 40 {}
T {A2} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=A3 dir=in}
L 4 -100 60 -80 60 {}
T {A3} -75 54 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=SEL0 dir=out}
L 4 80 0 100 0 {}
T {SEL0} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=SEL1 dir=out}
L 4 80 20 100 20 {}
T {SEL1} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=SEL2 dir=out}
L 4 80 40 100 40 {}
T {SEL2} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=SEL3 dir=out}
L 4 80 60 100 60 {}
T {SEL3} 75 54 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=SEL4 dir=out}
L 4 80 80 100 80 {}
T {SEL4} 75 74 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=SEL5 dir=out}
L 4 80 100 100 100 {}
T {SEL5} 75 94 0 1 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=SEL6 dir=out}
L 4 80 120 100 120 {}
T {SEL6} 75 114 0 1 0.2 0.2 {}
B 5 97.5 137.5 102.5 142.5 {name=SEL7 dir=out}
L 4 80 140 100 140 {}
T {SEL7} 75 134 0 1 0.2 0.2 {}
B 5 97.5 157.5 102.5 162.5 {name=SEL8 dir=out}
L 4 80 160 100 160 {}
T {SEL8} 75 154 0 1 0.2 0.2 {}
B 5 97.5 177.5 102.5 182.5 {name=SEL9 dir=out}
L 4 80 180 100 180 {}
T {SEL9} 75 174 0 1 0.2 0.2 {}
B 5 97.5 197.5 102.5 202.5 {name=SEL10 dir=out}
L 4 80 200 100 200 {}
T {SEL10} 75 194 0 1 0.2 0.2 {}
B 5 97.5 217.5 102.5 222.5 {name=SEL11 dir=out}
L 4 80 220 100 220 {}
T {SEL11} 75 214 0 1 0.2 0.2 {}
B 5 97.5 237.5 102.5 242.5 {name=SEL12 dir=out}
L 4 80 240 100 240 {}
T {SEL12} 75 234 0 1 0.2 0.2 {}
B 5 97.5 257.5 102.5 262.5 {name=SEL13 dir=out}
L 4 80 260 100 260 {}
T {SEL13} 75 254 0 1 0.2 0.2 {}
B 5 97.5 277.5 102.5 282.5 {name=SEL14 dir=out}
L 4 80 280 100 280 {}
T {SEL14} 75 274 0 1 0.2 0.2 {}
B 5 97.5 297.5 102.5 302.5 {name=SEL15 dir=out}
L 4 80 300 100 300 {}
T {SEL15} 75 294 0 1 0.2 0.2 {}
B 5 97.5 317.5 102.5 322.5 {name=VDD dir=inout}
L 4 80 320 100 320 {}
T {VDD} 75 314 0 1 0.2 0.2 {}
B 5 97.5 337.5 102.5 342.5 {name=VSS dir=inout}
L 4 80 340 100 340 {}
T {VSS} 75 334 0 1 0.2 0.2 {}
T {@symname} 0 365 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -35 0 0 0.2 0.2 {hcenter=true}
