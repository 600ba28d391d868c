v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 140 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=CLK dir=in}
L 4 -100 0 -80 0 {}
T {CLK} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=RE dir=in}
L 4 -100 20 -80 20 {}
T {RE} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=WE dir=in}
L 4 -100 40 -80 40 {}
T {WE} -75 34 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=PRE_b dir=out}
L 4 80 0 100 0 {}
T {PRE_b} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=RWL_EN dir=out}
L 4 80 20 100 20 {}
T {RWL_EN} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=WWL_EN dir=out}
L 4 80 40 100 40 {}
T {WWL_EN} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=SAE dir=out}
L 4 80 60 100 60 {}
T {SAE} 75 54 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=CLAMP_b dir=out}
L 4 80 80 100 80 {}
T {CLAMP_b} 75 74 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=VDD dir=inout}
L 4 80 100 100 100 {}
T {VDD} 75 94 0 1 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=VSS dir=inout}
L 4 80 120 100 120 {}
T {VSS} 75 114 0 1 0.2 0.2 {}
T {@symname} 0 145 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -35 0 0 0.2 0.2 {hcenter=true}
