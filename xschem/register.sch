v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Static transmission-gate flip-flop on the rising edge. Every node is driven in every phase.} -700 -320 0 0 0.3 0.3 {}
T {clock1, clock2 and clock3 come from one chain. At each edge the incoming switch of a latch conducts} -700 -290 0 0 0.3 0.3 {}
T {before the outgoing one opens (clock3 is the late phase), so no node floats while a switch injects its charge.} -700 -260 0 0 0.3 0.3 {}
T {Each inner node carries a MIM to VSS sized so that the Miller kick of its driver stays within the rails at ss and ff.} -700 -230 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 -200 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -200 -180 0 0 {name=p2 lab=CLK}
C {devices/opin.sym} -200 -160 0 0 {name=p3 lab=Q}
C {devices/opin.sym} -200 -140 0 0 {name=p4 lab=Q_b}
C {devices/iopin.sym} -200 -120 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -200 -100 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mclock1n L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=clock1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {wide: slave opens early} -60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=Mclock1p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=clock1}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {min} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=Cclock1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l9 sig_type=std_logic lab=clock1}
C {devices/lab_pin.sym} 600 30 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {9 fF: CLK edge kick within rails} 540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=Mclock2n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l11 sig_type=std_logic lab=clock2}
C {devices/lab_pin.sym} 880 0 0 0 {name=l12 sig_type=std_logic lab=clock1}
C {devices/lab_pin.sym} 920 30 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 0 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {min} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=Mclock2p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l16 sig_type=std_logic lab=clock1}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l17 sig_type=std_logic lab=clock2}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l18 sig_type=std_logic lab=VDD}
T {min} 1140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=Cclock2 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l19 sig_type=std_logic lab=clock2}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {5 fF: slows the edge into clock3} 1440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=Mclock3n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 1 {name=l21 sig_type=std_logic lab=clock3}
C {devices/lab_pin.sym} -20 240 0 0 {name=l22 sig_type=std_logic lab=clock2}
C {devices/lab_pin.sym} 20 270 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 240 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {min, late phase} -60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 240 0 0 {name=Mclock3p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 210 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 240 0 0 {name=l26 sig_type=std_logic lab=clock2}
C {devices/lab_pin.sym} 320 270 0 1 {name=l27 sig_type=std_logic lab=clock3}
C {devices/lab_pin.sym} 320 240 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {min, late phase} 240 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 240 0 0 {name=Cclock3 model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 210 0 0 {name=l29 sig_type=std_logic lab=clock3}
C {devices/lab_pin.sym} 600 270 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {14 fF: clock2 edge kick within rails} 540 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 240 0 0 {name=Mdatan L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 210 0 1 {name=l31 sig_type=std_logic lab=data_b}
C {devices/lab_pin.sym} 880 240 0 0 {name=l32 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 920 270 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 240 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {min} 840 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 240 0 0 {name=Mdatap L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 210 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 240 0 0 {name=l36 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l37 sig_type=std_logic lab=data_b}
C {devices/lab_pin.sym} 1220 240 0 1 {name=l38 sig_type=std_logic lab=VDD}
T {min} 1140 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 240 0 0 {name=Cdata_b model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 210 0 0 {name=l39 sig_type=std_logic lab=data_b}
C {devices/lab_pin.sym} 1500 270 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {9 fF: D edge kick within rails} 1440 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 480 0 0 {name=CD model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 450 0 0 {name=l41 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 0 510 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {35 fF pin load: a kit buf_2 driving D stays within rails} -60 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 480 0 0 {name=Mpass1a L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 450 0 1 {name=l43 sig_type=std_logic lab=data_b}
C {devices/lab_pin.sym} 280 480 0 0 {name=l44 sig_type=std_logic lab=clock1}
C {devices/lab_pin.sym} 320 510 0 1 {name=l45 sig_type=std_logic lab=master}
C {devices/lab_pin.sym} 320 480 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {master in, min} 240 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 480 0 0 {name=Mpass1b L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 450 0 1 {name=l47 sig_type=std_logic lab=data_b}
C {devices/lab_pin.sym} 580 480 0 0 {name=l48 sig_type=std_logic lab=clock3}
C {devices/lab_pin.sym} 620 510 0 1 {name=l49 sig_type=std_logic lab=master}
C {devices/lab_pin.sym} 620 480 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {master in, late: make before break} 540 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 480 0 0 {name=Mpass1p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 450 0 1 {name=l51 sig_type=std_logic lab=master}
C {devices/lab_pin.sym} 880 480 0 0 {name=l52 sig_type=std_logic lab=clock2}
C {devices/lab_pin.sym} 920 510 0 1 {name=l53 sig_type=std_logic lab=data_b}
C {devices/lab_pin.sym} 920 480 0 1 {name=l54 sig_type=std_logic lab=VDD}
T {master in, min} 840 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 480 0 0 {name=Mmastern L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l55 sig_type=std_logic lab=master_b}
C {devices/lab_pin.sym} 1180 480 0 0 {name=l56 sig_type=std_logic lab=master}
C {devices/lab_pin.sym} 1220 510 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 480 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {drives the slave through pass2} 1140 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 480 0 0 {name=Mmasterp L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 450 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1480 480 0 0 {name=l60 sig_type=std_logic lab=master}
C {devices/lab_pin.sym} 1520 510 0 1 {name=l61 sig_type=std_logic lab=master_b}
C {devices/lab_pin.sym} 1520 480 0 1 {name=l62 sig_type=std_logic lab=VDD}
T {drives the slave through pass2} 1440 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 720 0 0 {name=Cmaster model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 690 0 0 {name=l63 sig_type=std_logic lab=master}
C {devices/lab_pin.sym} 0 750 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {9 fF: clock edge coupling within rails} -60 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 720 0 0 {name=Cmaster_b model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 690 0 0 {name=l65 sig_type=std_logic lab=master_b}
C {devices/lab_pin.sym} 300 750 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {5 fF} 240 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 720 0 0 {name=Mmasterfbn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 690 0 1 {name=l67 sig_type=std_logic lab=master_fb}
C {devices/lab_pin.sym} 580 720 0 0 {name=l68 sig_type=std_logic lab=master_b}
C {devices/lab_pin.sym} 620 750 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 720 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {min keeper} 540 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 720 0 0 {name=Mmasterfbp L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 690 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 720 0 0 {name=l72 sig_type=std_logic lab=master_b}
C {devices/lab_pin.sym} 920 750 0 1 {name=l73 sig_type=std_logic lab=master_fb}
C {devices/lab_pin.sym} 920 720 0 1 {name=l74 sig_type=std_logic lab=VDD}
T {min keeper} 840 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 720 0 0 {name=Cmaster_fb model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 690 0 0 {name=l75 sig_type=std_logic lab=master_fb}
C {devices/lab_pin.sym} 1200 750 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {5 fF} 1140 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 720 0 0 {name=Mhold1n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 690 0 1 {name=l77 sig_type=std_logic lab=master_fb}
C {devices/lab_pin.sym} 1480 720 0 0 {name=l78 sig_type=std_logic lab=clock2}
C {devices/lab_pin.sym} 1520 750 0 1 {name=l79 sig_type=std_logic lab=master}
C {devices/lab_pin.sym} 1520 720 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {master hold, min} 1440 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=Mhold1a L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 1 {name=l81 sig_type=std_logic lab=master}
C {devices/lab_pin.sym} -20 960 0 0 {name=l82 sig_type=std_logic lab=clock1}
C {devices/lab_pin.sym} 20 990 0 1 {name=l83 sig_type=std_logic lab=master_fb}
C {devices/lab_pin.sym} 20 960 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {master hold, min} -60 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 960 0 0 {name=Mhold1b L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 930 0 1 {name=l85 sig_type=std_logic lab=master}
C {devices/lab_pin.sym} 280 960 0 0 {name=l86 sig_type=std_logic lab=clock3}
C {devices/lab_pin.sym} 320 990 0 1 {name=l87 sig_type=std_logic lab=master_fb}
C {devices/lab_pin.sym} 320 960 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {master hold, late: make before break} 240 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 960 0 0 {name=Mpass2n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 930 0 1 {name=l89 sig_type=std_logic lab=master_b}
C {devices/lab_pin.sym} 580 960 0 0 {name=l90 sig_type=std_logic lab=clock2}
C {devices/lab_pin.sym} 620 990 0 1 {name=l91 sig_type=std_logic lab=slave}
C {devices/lab_pin.sym} 620 960 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {slave in, min} 540 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 960 0 0 {name=Mpass2a L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 930 0 1 {name=l93 sig_type=std_logic lab=slave}
C {devices/lab_pin.sym} 880 960 0 0 {name=l94 sig_type=std_logic lab=clock1}
C {devices/lab_pin.sym} 920 990 0 1 {name=l95 sig_type=std_logic lab=master_b}
C {devices/lab_pin.sym} 920 960 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {slave in, wide: a 1 passes at clock1} 840 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 960 0 0 {name=Mpass2b L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l97 sig_type=std_logic lab=slave}
C {devices/lab_pin.sym} 1180 960 0 0 {name=l98 sig_type=std_logic lab=clock3}
C {devices/lab_pin.sym} 1220 990 0 1 {name=l99 sig_type=std_logic lab=master_b}
C {devices/lab_pin.sym} 1220 960 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {slave in, late: make before break} 1140 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 960 0 0 {name=Mslaven L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 930 0 1 {name=l101 sig_type=std_logic lab=slave_b}
C {devices/lab_pin.sym} 1480 960 0 0 {name=l102 sig_type=std_logic lab=slave}
C {devices/lab_pin.sym} 1520 990 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 960 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {drives Q and the keeper} 1440 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=Mslavep L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l106 sig_type=std_logic lab=slave}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l107 sig_type=std_logic lab=slave_b}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {drives Q and the keeper} -60 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1200 0 0 {name=Cslave model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1170 0 0 {name=l109 sig_type=std_logic lab=slave}
C {devices/lab_pin.sym} 300 1230 0 0 {name=l110 sig_type=std_logic lab=VSS}
T {3 fF} 240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1200 0 0 {name=Cslave_b model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1170 0 0 {name=l111 sig_type=std_logic lab=slave_b}
C {devices/lab_pin.sym} 600 1230 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {3 fF} 540 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=Mslavefbn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1170 0 1 {name=l113 sig_type=std_logic lab=slave_fb}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l114 sig_type=std_logic lab=slave_b}
C {devices/lab_pin.sym} 920 1230 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 1200 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {min keeper} 840 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=Mslavefbp L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l117 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l118 sig_type=std_logic lab=slave_b}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l119 sig_type=std_logic lab=slave_fb}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {min keeper} 1140 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1200 0 0 {name=Cslave_fb model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1170 0 0 {name=l121 sig_type=std_logic lab=slave_fb}
C {devices/lab_pin.sym} 1500 1230 0 0 {name=l122 sig_type=std_logic lab=VSS}
T {5 fF} 1440 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=Mhold2a L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l123 sig_type=std_logic lab=slave_fb}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l124 sig_type=std_logic lab=clock1}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l125 sig_type=std_logic lab=slave}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l126 sig_type=std_logic lab=VSS}
T {slave hold, min} -60 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1440 0 0 {name=Mhold2b L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1410 0 1 {name=l127 sig_type=std_logic lab=slave_fb}
C {devices/lab_pin.sym} 280 1440 0 0 {name=l128 sig_type=std_logic lab=clock3}
C {devices/lab_pin.sym} 320 1470 0 1 {name=l129 sig_type=std_logic lab=slave}
C {devices/lab_pin.sym} 320 1440 0 1 {name=l130 sig_type=std_logic lab=VSS}
T {slave hold, late: make before break} 240 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1440 0 0 {name=Mhold2p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1410 0 1 {name=l131 sig_type=std_logic lab=slave}
C {devices/lab_pin.sym} 580 1440 0 0 {name=l132 sig_type=std_logic lab=clock2}
C {devices/lab_pin.sym} 620 1470 0 1 {name=l133 sig_type=std_logic lab=slave_fb}
C {devices/lab_pin.sym} 620 1440 0 1 {name=l134 sig_type=std_logic lab=VDD}
T {slave hold, min} 540 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1440 0 0 {name=Moutn L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1410 0 1 {name=l135 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 880 1440 0 0 {name=l136 sig_type=std_logic lab=slave_b}
C {devices/lab_pin.sym} 920 1470 0 1 {name=l137 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 1440 0 1 {name=l138 sig_type=std_logic lab=VSS}
T {drives the decoder} 840 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1440 0 0 {name=Moutp L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1410 0 1 {name=l139 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 1440 0 0 {name=l140 sig_type=std_logic lab=slave_b}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l141 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1220 1440 0 1 {name=l142 sig_type=std_logic lab=VDD}
T {drives the decoder, wide: clock to Q at ss} 1140 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1440 0 0 {name=CQ model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1410 0 0 {name=l143 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1500 1470 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {5 fF: safe when unloaded} 1440 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1680 0 0 {name=Moutbn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1650 0 1 {name=l145 sig_type=std_logic lab=Q_b}
C {devices/lab_pin.sym} -20 1680 0 0 {name=l146 sig_type=std_logic lab=slave}
C {devices/lab_pin.sym} 20 1710 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1680 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {drives one WBL driver} -60 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1680 0 0 {name=Moutbp L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1650 0 1 {name=l149 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 1680 0 0 {name=l150 sig_type=std_logic lab=slave}
C {devices/lab_pin.sym} 320 1710 0 1 {name=l151 sig_type=std_logic lab=Q_b}
C {devices/lab_pin.sym} 320 1680 0 1 {name=l152 sig_type=std_logic lab=VDD}
T {drives one WBL driver} 240 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1680 0 0 {name=CQ_b model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1650 0 0 {name=l153 sig_type=std_logic lab=Q_b}
C {devices/lab_pin.sym} 600 1710 0 0 {name=l154 sig_type=std_logic lab=VSS}
T {3 fF: safe when unloaded} 540 1720 0 0 0.2 0.2 {}
