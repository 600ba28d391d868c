v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -440 0 0 {name=p1 lab=PRE_b}
C {devices/iopin.sym} -400 -480 0 0 {name=p2 lab=VREF}
C {devices/iopin.sym} -400 -520 0 0 {name=p3 lab=REF}
C {devices/iopin.sym} -400 -560 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 -600 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=PRE_b}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {same as RBL precharge, so release injection is common-mode} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 250 0 0 {name=C1 model=cap_mim_m3_1 W=3.4 L=3.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 220 0 1 {name=l5 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 0 280 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {25.2 fF, with switch and sense input equals the RBL total} 40 230 0 0 0.2 0.2 {}
