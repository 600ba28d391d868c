v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MW: W 0.42 L 0.5 min, least overlap and channel charge on SN} -260 -140 0 0 0.2 0.2 {}
T {MR: W 0.42 min for the lvt model, L 0.15, 0.5 fF channel, read current far above need} 80 -140 0 0 0.2 0.2 {}
T {CS: 3 x 3 um MIM, about 20 fF, keeps SN(0) above -60 mV when a 0.3 ns WWL fall injects MW's channel charge} -260 140 0 0 0.2 0.2 {}
T {MW body on the column's isolated p-well (VNEG)} -260 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -120 0 0 0 {name=MW L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -100 -30 0 1 {name=l1 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} -140 0 0 0 {name=l2 sig_type=std_logic lab=WWL}
C {devices/lab_pin.sym} -100 30 0 1 {name=l3 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} -100 0 0 1 {name=l4 sig_type=std_logic lab=VNEG}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 120 0 0 0 {name=MR L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 140 -30 0 1 {name=l5 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 100 0 0 0 {name=l6 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 140 30 0 1 {name=l7 sig_type=std_logic lab=RWL}
C {devices/lab_pin.sym} 140 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -120 100 0 0 {name=CS model=cap_mim_m3_1 W=3.0 L=3.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -120 70 0 0 {name=l9 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} -120 130 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} -400 -100 0 0 {name=p1 lab=WWL}
C {devices/iopin.sym} -400 -80 0 0 {name=p2 lab=WBL}
C {devices/ipin.sym} -400 -60 0 0 {name=p3 lab=RWL}
C {devices/iopin.sym} -400 -40 0 0 {name=p4 lab=RBL}
C {devices/iopin.sym} -400 -20 0 0 {name=p5 lab=VNEG}
C {devices/iopin.sym} -400 0 0 0 {name=p6 lab=VSS}
