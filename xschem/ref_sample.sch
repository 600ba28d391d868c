v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -200 0 0 {name=p1 lab=PRE_b}
C {devices/ipin.sym} -200 -180 0 0 {name=p2 lab=CLAMP_b}
C {devices/iopin.sym} -200 -160 0 0 {name=p3 lab=VREF}
C {devices/iopin.sym} -200 -140 0 0 {name=p4 lab=REF}
C {devices/iopin.sym} -200 -120 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -200 -100 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=PRE_b}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {same as the RBL precharge, so release injection is common-mode} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=CLAMP_b}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {same as the RBL clamp, so REF carries its capacitance too} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C1 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l9 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 600 30 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {2.2 um nulls the offset mean on the drawn slice} 640 40 0 0 0.2 0.2 {}
