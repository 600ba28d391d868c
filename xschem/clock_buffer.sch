v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drives CLOCK with edges of about 150 ps: a faster edge kicks the first node of every register beyond the rails.} -700 -230 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 -200 0 0 {name=p1 lab=CLK}
C {devices/opin.sym} -200 -180 0 0 {name=p2 lab=CLOCK}
C {devices/iopin.sym} -200 -160 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -200 -140 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mfirstn L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=clock_b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {drives the output stage} -60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=Mfirstp L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=clock_b}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {drives the output stage} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=Cclock_b model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l9 sig_type=std_logic lab=clock_b}
C {devices/lab_pin.sym} 600 30 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {9 fF: pin edge kick within rails} 540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=Msecondn L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l11 sig_type=std_logic lab=CLOCK}
C {devices/lab_pin.sym} 880 0 0 0 {name=l12 sig_type=std_logic lab=clock_b}
C {devices/lab_pin.sym} 920 30 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 0 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {about 40 fF of clock load} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=Msecondp L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l16 sig_type=std_logic lab=clock_b}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l17 sig_type=std_logic lab=CLOCK}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l18 sig_type=std_logic lab=VDD}
T {about 40 fF of clock load} 1140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 240 0 0 {name=CCLK model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 210 0 0 {name=l19 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 0 270 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {14 fF pin load: a kit buf_2 driving CLK stays within rails at ff} -60 280 0 0 0.2 0.2 {}
