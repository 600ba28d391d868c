v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -200 0 0 {name=p1 lab=SAE}
C {devices/ipin.sym} -200 -180 0 0 {name=p2 lab=RBL}
C {devices/ipin.sym} -200 -160 0 0 {name=p3 lab=REF}
C {devices/opin.sym} -200 -140 0 0 {name=p4 lab=ONE_b}
C {devices/opin.sym} -200 -120 0 0 {name=p5 lab=ZERO_b}
C {devices/iopin.sym} -200 -100 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -200 -80 0 0 {name=p7 lab=VSS}
T {RBL above REF pulls ZERO_b low, RBL below REF pulls ONE_b low} -700 -1000 0 0 0.3 0.3 {}
T {XA and XB are not reset to VDD. They rise through M4 and M5 to about VDD less a threshold,} -700 -970 0 0 0.3 0.3 {}
T {which keeps the source of M4 and M5 well inside the body voltage limit, and M10 equalises them.} -700 -940 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {decision in about 0.2 ns} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=0.5 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {input pair, 2 um2, sets most of the offset} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 L=0.5 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 620 30 0 1 {name=l11 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {input pair, 2 um2, sets most of the offset} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M4 L=0.3 W=8.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l13 sig_type=std_logic lab=ZERO_b}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=ONE_b}
C {devices/lab_pin.sym} 920 30 0 1 {name=l15 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {2.4 um2: its mismatch counts 0.7 at the input} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M5 L=0.3 W=8.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l17 sig_type=std_logic lab=ONE_b}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=ZERO_b}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l19 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {2.4 um2: its mismatch counts 0.7 at the input} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M6 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=ONE_b}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l23 sig_type=std_logic lab=ZERO_b}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {small, adds little offset} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=M7 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 250 0 0 {name=l26 sig_type=std_logic lab=ZERO_b}
C {devices/lab_pin.sym} 20 280 0 1 {name=l27 sig_type=std_logic lab=ONE_b}
C {devices/lab_pin.sym} 20 250 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {small, adds little offset} 40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 250 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 220 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 250 0 0 {name=l30 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 320 280 0 1 {name=l31 sig_type=std_logic lab=ZERO_b}
C {devices/lab_pin.sym} 320 250 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {reset, light load} 340 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 250 0 0 {name=M9 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 220 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 250 0 0 {name=l34 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 620 280 0 1 {name=l35 sig_type=std_logic lab=ONE_b}
C {devices/lab_pin.sym} 620 250 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {reset, light load} 640 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 250 0 0 {name=M10 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 220 0 1 {name=l37 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 880 250 0 0 {name=l38 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 920 280 0 1 {name=l39 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 920 250 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {equalises XA and XB in reset, no decision memory} 940 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 250 0 0 {name=M11 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 220 0 1 {name=l41 sig_type=std_logic lab=ZERO_b}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l42 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 1220 280 0 1 {name=l43 sig_type=std_logic lab=ONE_b}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {shorts the outputs in reset, so neither is lifted above VDD} 1240 290 0 0 0.2 0.2 {}
