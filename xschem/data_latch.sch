v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -440 0 0 {name=p1 lab=ONE_b}
C {devices/ipin.sym} -400 -480 0 0 {name=p2 lab=ZERO_b}
C {devices/opin.sym} -250 -520 0 0 {name=p3 lab=DOUT}
C {devices/iopin.sym} -400 -560 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 -600 0 0 {name=p5 lab=VSS}
T {Each stack node between series PMOS is held at VDD whenever its lower PMOS is off, so the upper gate's} -400 -700 0 0 0.3 0.3 {}
T {rising edge cannot lift it above VDD. The keeper is off whenever the stack conducts, so it never fights.} -400 -670 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ONE_b}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=SET}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {same load on both sense outputs} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MN1 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=l5 sig_type=std_logic lab=SET}
C {devices/lab_pin.sym} -20 250 0 0 {name=l6 sig_type=std_logic lab=ONE_b}
C {devices/lab_pin.sym} 20 280 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 250 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {same load on both sense outputs} 60 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MP2 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 600 0 0 {name=l10 sig_type=std_logic lab=ZERO_b}
C {devices/lab_pin.sym} 20 630 0 1 {name=l11 sig_type=std_logic lab=RESET}
C {devices/lab_pin.sym} 20 600 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {same load on both sense outputs} 60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 850 0 0 {name=MN2 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 820 0 1 {name=l13 sig_type=std_logic lab=RESET}
C {devices/lab_pin.sym} -20 850 0 0 {name=l14 sig_type=std_logic lab=ZERO_b}
C {devices/lab_pin.sym} 20 880 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 850 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {same load on both sense outputs} 60 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP3A L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 0 0 0 {name=l18 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 420 30 0 1 {name=l19 sig_type=std_logic lab=P3}
C {devices/lab_pin.sym} 420 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {stacked NOR pull-up} 460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 250 0 0 {name=MP3B L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 220 0 1 {name=l21 sig_type=std_logic lab=P3}
C {devices/lab_pin.sym} 380 250 0 0 {name=l22 sig_type=std_logic lab=SET}
C {devices/lab_pin.sym} 420 280 0 1 {name=l23 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 420 250 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {stacked NOR pull-up} 460 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=MN3A L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 470 0 1 {name=l25 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 380 500 0 0 {name=l26 sig_type=std_logic lab=SET}
C {devices/lab_pin.sym} 420 530 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 500 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {NOR pull-down} 460 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 650 500 0 0 {name=MN3B L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 470 0 1 {name=l29 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 630 500 0 0 {name=l30 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 670 530 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 670 500 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {NOR pull-down} 710 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=MP4A L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 900 0 0 {name=l34 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 420 930 0 1 {name=l35 sig_type=std_logic lab=P4}
C {devices/lab_pin.sym} 420 900 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {stacked NOR pull-up} 460 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1150 0 0 {name=MP4B L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1120 0 1 {name=l37 sig_type=std_logic lab=P4}
C {devices/lab_pin.sym} 380 1150 0 0 {name=l38 sig_type=std_logic lab=RESET}
C {devices/lab_pin.sym} 420 1180 0 1 {name=l39 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 420 1150 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {stacked NOR pull-up} 460 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1400 0 0 {name=MN4A L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1370 0 1 {name=l41 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l42 sig_type=std_logic lab=RESET}
C {devices/lab_pin.sym} 420 1430 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 1400 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {NOR pull-down} 460 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 650 1400 0 0 {name=MN4B L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 1370 0 1 {name=l45 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 630 1400 0 0 {name=l46 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 670 1430 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 670 1400 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {NOR pull-down} 710 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MP5A L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 0 0 0 {name=l50 sig_type=std_logic lab=RESET}
C {devices/lab_pin.sym} 920 30 0 1 {name=l51 sig_type=std_logic lab=P5}
C {devices/lab_pin.sym} 920 0 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {stacked, drives 10 fF and pin} 960 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 250 0 0 {name=MP5B L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 220 0 1 {name=l53 sig_type=std_logic lab=P5}
C {devices/lab_pin.sym} 880 250 0 0 {name=l54 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 920 280 0 1 {name=l55 sig_type=std_logic lab=DOUT}
C {devices/lab_pin.sym} 920 250 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {stacked, drives 10 fF and pin} 960 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=MN5A L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 470 0 1 {name=l57 sig_type=std_logic lab=DOUT}
C {devices/lab_pin.sym} 880 500 0 0 {name=l58 sig_type=std_logic lab=RESET}
C {devices/lab_pin.sym} 920 530 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 500 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {drives 10 fF and pin} 960 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1150 500 0 0 {name=MN5B L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1170 470 0 1 {name=l61 sig_type=std_logic lab=DOUT}
C {devices/lab_pin.sym} 1130 500 0 0 {name=l62 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1170 530 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1170 500 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {drives 10 fF and pin} 1210 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1750 0 0 {name=MP3K L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1720 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 1750 0 0 {name=l66 sig_type=std_logic lab=ONE_b}
C {devices/lab_pin.sym} 20 1780 0 1 {name=l67 sig_type=std_logic lab=P3}
C {devices/lab_pin.sym} 20 1750 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {holds P3 at VDD while SET is high, min} 40 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1750 0 0 {name=CP3 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1720 0 0 {name=l69 sig_type=std_logic lab=P3}
C {devices/lab_pin.sym} 300 1780 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {3 fF: Q edge kick within rails} 340 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1750 0 0 {name=MP4K L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1720 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 1750 0 0 {name=l72 sig_type=std_logic lab=ZERO_b}
C {devices/lab_pin.sym} 620 1780 0 1 {name=l73 sig_type=std_logic lab=P4}
C {devices/lab_pin.sym} 620 1750 0 1 {name=l74 sig_type=std_logic lab=VDD}
T {holds P4 at VDD while RESET is high, min} 640 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1750 0 0 {name=CP4 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1720 0 0 {name=l75 sig_type=std_logic lab=P4}
C {devices/lab_pin.sym} 900 1780 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {3 fF: QB edge kick within rails} 940 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1750 0 0 {name=MP5K L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1720 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 1750 0 0 {name=l78 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1220 1780 0 1 {name=l79 sig_type=std_logic lab=P5}
C {devices/lab_pin.sym} 1220 1750 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {holds P5 at VDD while QB is high, min} 1240 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1750 0 0 {name=CP5 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1720 0 0 {name=l81 sig_type=std_logic lab=P5}
C {devices/lab_pin.sym} 1500 1780 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {3 fF: RESET edge kick within rails} 1540 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2250 0 0 {name=CQ model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2220 0 0 {name=l83 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 0 2280 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {3 fF: RESET edge coupling within rails} 40 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 2250 0 0 {name=CQB model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 2220 0 0 {name=l85 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 300 2280 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {3 fF: Q edge coupling within rails} 340 2290 0 0 0.2 0.2 {}
