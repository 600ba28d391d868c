v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MN1 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l1 sig_type=std_logic lab=RWL}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 220 130 0 1 {name=l3 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 220 100 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {40 nf 8, stack under 50 ohm for 1 mA} 140 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 100 0 0 {name=MN2 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 70 0 1 {name=l5 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 540 100 0 0 {name=l6 sig_type=std_logic lab=RWL_EN}
C {devices/lab_pin.sym} 580 130 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 100 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {40 nf 8, stack under 50 ohm for 1 mA} 500 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 100 0 0 {name=MP1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 130 0 1 {name=l9 sig_type=std_logic lab=RWL}
C {devices/lab_pin.sym} 900 100 0 0 {name=l10 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 940 70 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 940 100 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {3, restores RWL after the strobe} 860 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 100 0 0 {name=MP2 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 130 0 1 {name=l13 sig_type=std_logic lab=RWL}
C {devices/lab_pin.sym} 1260 100 0 0 {name=l14 sig_type=std_logic lab=RWL_EN}
C {devices/lab_pin.sym} 1300 70 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 100 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {3, restores RWL after the strobe} 1220 150 0 0 0.2 0.2 {}
C {devices/ipin.sym} -200 -400 0 0 {name=p1 lab=SEL}
C {devices/ipin.sym} -200 -370 0 0 {name=p2 lab=RWL_EN}
C {devices/opin.sym} -200 -340 0 0 {name=p3 lab=RWL}
C {devices/iopin.sym} -200 -310 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -200 -280 0 0 {name=p5 lab=VSS}
