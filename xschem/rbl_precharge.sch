v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -200 0 0 {name=p1 lab=PRE_b}
C {devices/ipin.sym} -200 -180 0 0 {name=p2 lab=CLAMP_b}
C {devices/iopin.sym} -200 -160 0 0 {name=p3 lab=RBL}
C {devices/iopin.sym} -200 -140 0 0 {name=p4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=PRE_b}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {W 1, restores RBL between reads with little release injection} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=CLAMP_b}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {W 4, holds RBL near VDD against WBL edges, off before M1 releases} 340 40 0 0 0.2 0.2 {}
