* One or two devices of every class of our own for the device-limit check
.subckt soa_block g1 g2 g3 g4 d4 d5 high anode cathode
xthin_a 0 g1 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xthin_b 0 g2 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xthin_p 0 g3 0 0 sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xthick_n d4 g4 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xthick_p d5 0 high high sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwell anode cathode sky130_fd_pr__model__parasitic__diode_pw2dn area=1e12 perim=4e6
xcap g1 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends soa_block
* An array cell's read transistor; its LVT NMOS is a class of its own
.subckt gain_cell WWL WBL RWL RBL VNEG VSS
xmr RBL SN RWL VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends gain_cell
