v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MN1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l1 sig_type=std_logic lab=TM_B}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 sig_type=std_logic lab=TM}
C {devices/lab_pin.sym} 220 130 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 100 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {long L: slow TM_B fall, MN3 holds HIGH} 140 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 100 0 0 {name=MP1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 70 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 100 0 0 {name=l6 sig_type=std_logic lab=TM}
C {devices/lab_pin.sym} 580 130 0 1 {name=l7 sig_type=std_logic lab=TM_B}
C {devices/lab_pin.sym} 580 100 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {long L: slow TM_B rise, MP2 holds HIGH_B} 500 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 100 0 0 {name=C3 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 1 {name=l9 sig_type=std_logic lab=TM_B}
C {devices/lab_pin.sym} 920 130 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {slow TM_B edges, holds TM_B against MN3 coupling} 860 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 100 0 0 {name=MN11 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 70 0 1 {name=l11 sig_type=std_logic lab=TM_D}
C {devices/lab_pin.sym} 1260 100 0 0 {name=l12 sig_type=std_logic lab=TM_B}
C {devices/lab_pin.sym} 1300 130 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 100 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {long L: slow TM_D fall, MN2 holds HIGH_B} 1220 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 100 0 0 {name=MP11 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 70 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 100 0 0 {name=l16 sig_type=std_logic lab=TM_B}
C {devices/lab_pin.sym} 1660 130 0 1 {name=l17 sig_type=std_logic lab=TM_D}
C {devices/lab_pin.sym} 1660 100 0 1 {name=l18 sig_type=std_logic lab=VDD}
T {long L: slow TM_D rise} 1580 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 100 0 0 {name=C6 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 70 0 1 {name=l19 sig_type=std_logic lab=TM_D}
C {devices/lab_pin.sym} 2000 130 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {slow TM_D edges, holds TM_D against MN2 coupling} 1940 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 340 0 0 {name=MN2 L=0.5 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 310 0 1 {name=l21 sig_type=std_logic lab=HIGH_B}
C {devices/lab_pin.sym} 180 340 0 0 {name=l22 sig_type=std_logic lab=TM_D}
C {devices/lab_pin.sym} 220 370 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 340 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {wins over MP2 at fs} 140 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 340 0 0 {name=MN3 L=0.5 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 580 310 0 1 {name=l25 sig_type=std_logic lab=HIGH}
C {devices/lab_pin.sym} 540 340 0 0 {name=l26 sig_type=std_logic lab=TM_B}
C {devices/lab_pin.sym} 580 370 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 340 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {wins over MP3 at fs} 500 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 920 340 0 0 {name=MP2 L=1 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 940 310 0 1 {name=l29 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 900 340 0 0 {name=l30 sig_type=std_logic lab=HIGH}
C {devices/lab_pin.sym} 940 370 0 1 {name=l31 sig_type=std_logic lab=HIGH_B}
C {devices/lab_pin.sym} 940 340 0 1 {name=l32 sig_type=std_logic lab=VDDH}
T {wider: HIGH_B wins the power-up race} 860 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 340 0 0 {name=MP3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1300 310 0 1 {name=l33 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 1260 340 0 0 {name=l34 sig_type=std_logic lab=HIGH_B}
C {devices/lab_pin.sym} 1300 370 0 1 {name=l35 sig_type=std_logic lab=HIGH}
C {devices/lab_pin.sym} 1300 340 0 1 {name=l36 sig_type=std_logic lab=VDDH}
T {long L, weak} 1220 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1640 340 0 0 {name=MN10 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1660 310 0 1 {name=l37 sig_type=std_logic lab=HIGH}
C {devices/lab_pin.sym} 1620 340 0 0 {name=l38 sig_type=std_logic lab=HIGH_B}
C {devices/lab_pin.sym} 1660 370 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1660 340 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {keeper: HIGH low while VDD is absent} 1580 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 340 0 0 {name=C2 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 310 0 1 {name=l41 sig_type=std_logic lab=HIGH_B}
C {devices/lab_pin.sym} 2000 370 0 1 {name=l42 sig_type=std_logic lab=VDDH}
T {HIGH_B follows VDDH at power-up} 1940 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 580 0 0 {name=MP4 L=0.5 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 550 0 1 {name=l43 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 180 580 0 0 {name=l44 sig_type=std_logic lab=HIGH_B}
C {devices/lab_pin.sym} 220 610 0 1 {name=l45 sig_type=std_logic lab=SHIFT}
C {devices/lab_pin.sym} 220 580 0 1 {name=l46 sig_type=std_logic lab=VDDH}
T {wins over MN4} 140 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 580 0 0 {name=MP5 L=0.5 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 580 550 0 1 {name=l47 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 540 580 0 0 {name=l48 sig_type=std_logic lab=HIGH}
C {devices/lab_pin.sym} 580 610 0 1 {name=l49 sig_type=std_logic lab=SHIFT_B}
C {devices/lab_pin.sym} 580 580 0 1 {name=l50 sig_type=std_logic lab=VDDH}
T {wins over MN5} 500 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 920 580 0 0 {name=MN4 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 940 550 0 1 {name=l51 sig_type=std_logic lab=SHIFT}
C {devices/lab_pin.sym} 900 580 0 0 {name=l52 sig_type=std_logic lab=SHIFT_B}
C {devices/lab_pin.sym} 940 610 0 1 {name=l53 sig_type=std_logic lab=VNEG}
C {devices/lab_pin.sym} 940 580 0 1 {name=l54 sig_type=std_logic lab=VNEG}
T {weak keeper} 860 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 580 0 0 {name=MN5 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1300 550 0 1 {name=l55 sig_type=std_logic lab=SHIFT_B}
C {devices/lab_pin.sym} 1260 580 0 0 {name=l56 sig_type=std_logic lab=SHIFT}
C {devices/lab_pin.sym} 1300 610 0 1 {name=l57 sig_type=std_logic lab=VNEG}
C {devices/lab_pin.sym} 1300 580 0 1 {name=l58 sig_type=std_logic lab=VNEG}
T {weak keeper} 1220 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1640 580 0 0 {name=MP7 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1660 550 0 1 {name=l59 sig_type=std_logic lab=SHIFT_B}
C {devices/lab_pin.sym} 1620 580 0 0 {name=l60 sig_type=std_logic lab=SENSE_VSS}
C {devices/lab_pin.sym} 1660 610 0 1 {name=l61 sig_type=std_logic lab=GATE_VNEG}
C {devices/lab_pin.sym} 1660 580 0 1 {name=l62 sig_type=std_logic lab=VDDH}
T {pull-up from SHIFT_B, no floating stack node} 1580 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 580 0 0 {name=MN6 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2020 550 0 1 {name=l63 sig_type=std_logic lab=GATE_VNEG}
C {devices/lab_pin.sym} 1980 580 0 0 {name=l64 sig_type=std_logic lab=SHIFT}
C {devices/lab_pin.sym} 2020 610 0 1 {name=l65 sig_type=std_logic lab=VNEG}
C {devices/lab_pin.sym} 2020 580 0 1 {name=l66 sig_type=std_logic lab=VNEG}
T {long L: slow turn-off edge, little injection} 1940 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 820 0 0 {name=MN7 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 790 0 1 {name=l67 sig_type=std_logic lab=GATE_VNEG}
C {devices/lab_pin.sym} 180 820 0 0 {name=l68 sig_type=std_logic lab=SENSE_VSS}
C {devices/lab_pin.sym} 220 850 0 1 {name=l69 sig_type=std_logic lab=VNEG}
C {devices/lab_pin.sym} 220 820 0 1 {name=l70 sig_type=std_logic lab=VNEG}
T {min, holds the gate low} 140 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 820 0 0 {name=MP9 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 580 790 0 1 {name=l71 sig_type=std_logic lab=SHIFT}
C {devices/lab_pin.sym} 540 820 0 0 {name=l72 sig_type=std_logic lab=SENSE_VNEG}
C {devices/lab_pin.sym} 580 850 0 1 {name=l73 sig_type=std_logic lab=GATE_VSS}
C {devices/lab_pin.sym} 580 820 0 1 {name=l74 sig_type=std_logic lab=VDDH}
T {pull-up from SHIFT, no floating stack node} 500 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 920 820 0 0 {name=MN8 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 940 790 0 1 {name=l75 sig_type=std_logic lab=GATE_VSS}
C {devices/lab_pin.sym} 900 820 0 0 {name=l76 sig_type=std_logic lab=SHIFT_B}
C {devices/lab_pin.sym} 940 850 0 1 {name=l77 sig_type=std_logic lab=VNEG}
C {devices/lab_pin.sym} 940 820 0 1 {name=l78 sig_type=std_logic lab=VNEG}
T {turns the VSS switch off in about 1 ns} 860 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 820 0 0 {name=MN9 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1300 790 0 1 {name=l79 sig_type=std_logic lab=GATE_VSS}
C {devices/lab_pin.sym} 1260 820 0 0 {name=l80 sig_type=std_logic lab=SENSE_VNEG}
C {devices/lab_pin.sym} 1300 850 0 1 {name=l81 sig_type=std_logic lab=VNEG}
C {devices/lab_pin.sym} 1300 820 0 1 {name=l82 sig_type=std_logic lab=VNEG}
T {min, holds the gate low} 1220 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1640 820 0 0 {name=MN_SVNEG1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1660 790 0 1 {name=l83 sig_type=std_logic lab=SENSE_VNEG_B}
C {devices/lab_pin.sym} 1620 820 0 0 {name=l84 sig_type=std_logic lab=GATE_VNEG}
C {devices/lab_pin.sym} 1660 850 0 1 {name=l85 sig_type=std_logic lab=VNEG}
C {devices/lab_pin.sym} 1660 820 0 1 {name=l86 sig_type=std_logic lab=VNEG}
T {strong: trips near threshold} 1580 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 820 0 0 {name=MP_SVNEG1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2020 790 0 1 {name=l87 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 1980 820 0 0 {name=l88 sig_type=std_logic lab=GATE_VNEG}
C {devices/lab_pin.sym} 2020 850 0 1 {name=l89 sig_type=std_logic lab=SENSE_VNEG_B}
C {devices/lab_pin.sym} 2020 820 0 1 {name=l90 sig_type=std_logic lab=VDDH}
T {L 1 and C11 set the non-overlap delay: an L 4 channel lifted SENSE_VNEG_B 0.09 V above VDDH as GATE_VNEG rose} 1940 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1060 0 0 {name=MN_SVNEG2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l91 sig_type=std_logic lab=SENSE_VNEG}
C {devices/lab_pin.sym} 180 1060 0 0 {name=l92 sig_type=std_logic lab=SENSE_VNEG_B}
C {devices/lab_pin.sym} 220 1090 0 1 {name=l93 sig_type=std_logic lab=VNEG}
C {devices/lab_pin.sym} 220 1060 0 1 {name=l94 sig_type=std_logic lab=VNEG}
T {min} 140 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 1060 0 0 {name=MP_SVNEG2 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 580 1030 0 1 {name=l95 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 540 1060 0 0 {name=l96 sig_type=std_logic lab=SENSE_VNEG_B}
C {devices/lab_pin.sym} 580 1090 0 1 {name=l97 sig_type=std_logic lab=SENSE_VNEG}
C {devices/lab_pin.sym} 580 1060 0 1 {name=l98 sig_type=std_logic lab=VDDH}
T {min} 500 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 920 1060 0 0 {name=MN_SVSS1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 940 1030 0 1 {name=l99 sig_type=std_logic lab=SENSE_VSS_B}
C {devices/lab_pin.sym} 900 1060 0 0 {name=l100 sig_type=std_logic lab=GATE_VSS}
C {devices/lab_pin.sym} 940 1090 0 1 {name=l101 sig_type=std_logic lab=VNEG}
C {devices/lab_pin.sym} 940 1060 0 1 {name=l102 sig_type=std_logic lab=VNEG}
T {strong: trips near threshold} 860 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 1060 0 0 {name=MP_SVSS1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1030 0 1 {name=l103 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 1260 1060 0 0 {name=l104 sig_type=std_logic lab=GATE_VSS}
C {devices/lab_pin.sym} 1300 1090 0 1 {name=l105 sig_type=std_logic lab=SENSE_VSS_B}
C {devices/lab_pin.sym} 1300 1060 0 1 {name=l106 sig_type=std_logic lab=VDDH}
T {L 1 and C5 set the non-overlap delay: an L 4 channel lifted SENSE_VSS_B 0.08 V above VDDH as GATE_VSS rose} 1220 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1640 1060 0 0 {name=MN_SVSS2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1660 1030 0 1 {name=l107 sig_type=std_logic lab=SENSE_VSS}
C {devices/lab_pin.sym} 1620 1060 0 0 {name=l108 sig_type=std_logic lab=SENSE_VSS_B}
C {devices/lab_pin.sym} 1660 1090 0 1 {name=l109 sig_type=std_logic lab=VNEG}
C {devices/lab_pin.sym} 1660 1060 0 1 {name=l110 sig_type=std_logic lab=VNEG}
T {min} 1580 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 1060 0 0 {name=MP_SVSS2 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1030 0 1 {name=l111 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 1980 1060 0 0 {name=l112 sig_type=std_logic lab=SENSE_VSS_B}
C {devices/lab_pin.sym} 2020 1090 0 1 {name=l113 sig_type=std_logic lab=SENSE_VSS}
C {devices/lab_pin.sym} 2020 1060 0 1 {name=l114 sig_type=std_logic lab=VDDH}
T {min} 1940 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1300 0 0 {name=MVNEG L=0.5 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 1270 0 1 {name=l115 sig_type=std_logic lab=VLOW}
C {devices/lab_pin.sym} 180 1300 0 0 {name=l116 sig_type=std_logic lab=GATE_VNEG}
C {devices/lab_pin.sym} 220 1330 0 1 {name=l117 sig_type=std_logic lab=VNEG}
C {devices/lab_pin.sym} 220 1300 0 1 {name=l118 sig_type=std_logic lab=VNEG}
T {VLOW within 50 mV 2 ns after a WWL edge} 140 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 1300 0 0 {name=MVSS L=0.5 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 580 1270 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 1300 0 0 {name=l120 sig_type=std_logic lab=GATE_VSS}
C {devices/lab_pin.sym} 580 1330 0 1 {name=l121 sig_type=std_logic lab=VLOW}
C {devices/lab_pin.sym} 580 1300 0 1 {name=l122 sig_type=std_logic lab=VNEG}
T {p-well on VNEG: no junction to VSS that VLOW can forward-bias} 500 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 1300 0 0 {name=C1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 1270 0 1 {name=l123 sig_type=std_logic lab=SENSE_VNEG_B}
C {devices/lab_pin.sym} 920 1330 0 1 {name=l124 sig_type=std_logic lab=VLOW}
T {cancels MVNEG gate coupling while VLOW floats} 860 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 1300 0 0 {name=C8 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1270 0 1 {name=l125 sig_type=std_logic lab=VLOW}
C {devices/lab_pin.sym} 1280 1330 0 1 {name=l126 sig_type=std_logic lab=VNEG}
T {VLOW follows the VNEG ramp ahead of the wordlines} 1220 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 1300 0 0 {name=C9 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1640 1270 0 1 {name=l127 sig_type=std_logic lab=SENSE_VNEG}
C {devices/lab_pin.sym} 1640 1330 0 1 {name=l128 sig_type=std_logic lab=VNEG}
T {holds SENSE_VNEG against MP9 coupling} 1580 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1300 0 0 {name=C10 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 1270 0 1 {name=l129 sig_type=std_logic lab=SENSE_VSS}
C {devices/lab_pin.sym} 2000 1330 0 1 {name=l130 sig_type=std_logic lab=VNEG}
T {holds SENSE_VSS against MP7 coupling} 1940 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1540 0 0 {name=C4 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1510 0 1 {name=l131 sig_type=std_logic lab=GATE_VNEG}
C {devices/lab_pin.sym} 200 1570 0 1 {name=l132 sig_type=std_logic lab=VDDH}
T {MVNEG on early in the VDDH ramp} 140 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 1540 0 0 {name=C5 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 1510 0 1 {name=l133 sig_type=std_logic lab=SENSE_VSS_B}
C {devices/lab_pin.sym} 560 1570 0 1 {name=l134 sig_type=std_logic lab=VDDH}
T {SENSE_VSS low at power-up, and the delay with MP_SVSS1} 500 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 1540 0 0 {name=C7 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 1510 0 1 {name=l135 sig_type=std_logic lab=GATE_VSS}
C {devices/lab_pin.sym} 920 1570 0 1 {name=l136 sig_type=std_logic lab=VNEG}
T {GATE_VSS follows VNEG at power-up} 860 1590 0 0 0.2 0.2 {}
C {devices/capa.sym} 1280 1540 0 0 {name=CW1 m=1 value=88f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1280 1510 0 1 {name=l137 sig_type=std_logic lab=VNEG}
C {devices/lab_pin.sym} 1280 1570 0 1 {name=l138 sig_type=std_logic lab=VDD}
T {VNEG p-well under both switches to deep n-well, 20 x 15 um at 2 V} 1220 1590 0 0 0.2 0.2 {}
T {The well junction is its capacitance from the kit pw2dn card, since that diode model gives microamperes of false current in ngspice.} -200 -520 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 -400 0 0 {name=p1 lab=TM}
C {devices/iopin.sym} -200 -370 0 0 {name=p2 lab=VLOW}
C {devices/iopin.sym} -200 -340 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -200 -310 0 0 {name=p4 lab=VDDH}
C {devices/iopin.sym} -200 -280 0 0 {name=p5 lab=VNEG}
C {devices/iopin.sym} -200 -250 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1920 0 0 {name=MP_SVNEG3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1890 0 1 {name=l139 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} -20 1920 0 0 {name=l140 sig_type=std_logic lab=SENSE_VNEG}
C {devices/lab_pin.sym} 20 1950 0 1 {name=l141 sig_type=std_logic lab=SENSE_VNEG_B}
C {devices/lab_pin.sym} 20 1920 0 1 {name=l142 sig_type=std_logic lab=VDDH}
T {keeper: holds SENSE_VNEG_B at VDDH against the GATE_VNEG edge} -60 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 1920 0 0 {name=MP_SVSS3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 380 1890 0 1 {name=l143 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 340 1920 0 0 {name=l144 sig_type=std_logic lab=SENSE_VSS}
C {devices/lab_pin.sym} 380 1950 0 1 {name=l145 sig_type=std_logic lab=SENSE_VSS_B}
C {devices/lab_pin.sym} 380 1920 0 1 {name=l146 sig_type=std_logic lab=VDDH}
T {keeper: holds SENSE_VSS_B at VDDH against the GATE_VSS edge} 300 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2250 0 0 {name=C11 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2220 0 0 {name=l147 sig_type=std_logic lab=SENSE_VNEG_B}
C {devices/lab_pin.sym} 0 2280 0 0 {name=l148 sig_type=std_logic lab=VDDH}
T {the delay with MP_SVNEG1, 60 fF} 40 2290 0 0 0.2 0.2 {}
