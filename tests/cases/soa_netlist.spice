* Two devices for the device-limit check: a thin NMOS and a thick PMOS
.subckt soa_pair drain gate source body high thick_drain
xthin drain gate source body sky130_fd_pr__nfet_01v8 l=0.15 w=1
xthick thick_drain gate high high sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=1
xwell body high sky130_fd_pr__model__parasitic__diode_pw2dn area=1e12 perim=4e6
.ends soa_pair
