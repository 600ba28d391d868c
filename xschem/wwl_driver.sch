v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l1 sig_type=std_logic lab=WWL_EN_B}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 sig_type=std_logic lab=WWL_EN}
C {devices/lab_pin.sym} 220 130 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 100 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {min, local WWL_EN inverter} 140 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 100 0 0 {name=MP2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 70 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 100 0 0 {name=l6 sig_type=std_logic lab=WWL_EN}
C {devices/lab_pin.sym} 580 130 0 1 {name=l7 sig_type=std_logic lab=WWL_EN_B}
C {devices/lab_pin.sym} 580 100 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {min, local WWL_EN inverter} 500 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 100 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 70 0 1 {name=l9 sig_type=std_logic lab=EN_B}
C {devices/lab_pin.sym} 900 100 0 0 {name=l10 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 940 130 0 1 {name=l11 sig_type=std_logic lab=WWL_EN_B}
C {devices/lab_pin.sym} 940 100 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {NAND pull-down to WWL_EN_B, no stack node; long L: EN_B falls slowly} 860 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 100 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 70 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1260 100 0 0 {name=l14 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 1300 130 0 1 {name=l15 sig_type=std_logic lab=EN_B}
C {devices/lab_pin.sym} 1300 100 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {fast EN_B rise} 1220 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 100 0 0 {name=MP9 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 70 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 100 0 0 {name=l18 sig_type=std_logic lab=WWL_EN}
C {devices/lab_pin.sym} 1660 130 0 1 {name=l19 sig_type=std_logic lab=EN_B}
C {devices/lab_pin.sym} 1660 100 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {fast EN_B rise} 1580 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 100 0 0 {name=C3 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 70 0 1 {name=l21 sig_type=std_logic lab=EN_B}
C {devices/lab_pin.sym} 2000 130 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {holds EN_B below VDD while VDD is absent} 1940 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 340 0 0 {name=MN3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 310 0 1 {name=l23 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 180 340 0 0 {name=l24 sig_type=std_logic lab=EN_B}
C {devices/lab_pin.sym} 220 370 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 340 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {long L: EN falls slowly, MN4 holds HIGH_B} 140 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 340 0 0 {name=MP3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 310 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 340 0 0 {name=l28 sig_type=std_logic lab=EN_B}
C {devices/lab_pin.sym} 580 370 0 1 {name=l29 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 580 340 0 1 {name=l30 sig_type=std_logic lab=VDD}
T {EN rises in about 0.5 ns, MN5 holds HIGH} 500 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 340 0 0 {name=C1 model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 310 0 1 {name=l31 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 920 370 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {holds EN below VDD while VDD is absent} 860 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 340 0 0 {name=MN4 L=0.5 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1300 310 0 1 {name=l33 sig_type=std_logic lab=HIGH_B}
C {devices/lab_pin.sym} 1260 340 0 0 {name=l34 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1300 370 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 340 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {wins over MP4 at fs, VDD 1.71 V} 1220 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1640 340 0 0 {name=MN5 L=0.5 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1660 310 0 1 {name=l37 sig_type=std_logic lab=HIGH}
C {devices/lab_pin.sym} 1620 340 0 0 {name=l38 sig_type=std_logic lab=EN_B}
C {devices/lab_pin.sym} 1660 370 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1660 340 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {wins over MP5 at fs, VDD 1.71 V} 1580 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 340 0 0 {name=MP4 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2020 310 0 1 {name=l41 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 1980 340 0 0 {name=l42 sig_type=std_logic lab=HIGH}
C {devices/lab_pin.sym} 2020 370 0 1 {name=l43 sig_type=std_logic lab=HIGH_B}
C {devices/lab_pin.sym} 2020 340 0 1 {name=l44 sig_type=std_logic lab=VDDH}
T {long L, weak against MN4} 1940 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 580 0 0 {name=MP5 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 550 0 1 {name=l45 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 180 580 0 0 {name=l46 sig_type=std_logic lab=HIGH_B}
C {devices/lab_pin.sym} 220 610 0 1 {name=l47 sig_type=std_logic lab=HIGH}
C {devices/lab_pin.sym} 220 580 0 1 {name=l48 sig_type=std_logic lab=VDDH}
T {long L, weak against MN5} 140 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 580 0 0 {name=MN9 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 580 550 0 1 {name=l49 sig_type=std_logic lab=HIGH}
C {devices/lab_pin.sym} 540 580 0 0 {name=l50 sig_type=std_logic lab=HIGH_B}
C {devices/lab_pin.sym} 580 610 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 580 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {keeper: HIGH low while VDD is absent} 500 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 580 0 0 {name=C2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 550 0 1 {name=l53 sig_type=std_logic lab=HIGH_B}
C {devices/lab_pin.sym} 920 610 0 1 {name=l54 sig_type=std_logic lab=VDDH}
T {HIGH_B follows VDDH at power-up} 860 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 580 0 0 {name=C4 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 550 0 1 {name=l55 sig_type=std_logic lab=HIGH}
C {devices/lab_pin.sym} 1280 610 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {holds HIGH against MN5 and MP5 coupling} 1220 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1640 580 0 0 {name=MP6 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1660 550 0 1 {name=l57 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 1620 580 0 0 {name=l58 sig_type=std_logic lab=HIGH_B}
C {devices/lab_pin.sym} 1660 610 0 1 {name=l59 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1660 580 0 1 {name=l60 sig_type=std_logic lab=VDDH}
T {wins over MN6} 1580 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 580 0 0 {name=MP7 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2020 550 0 1 {name=l61 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 1980 580 0 0 {name=l62 sig_type=std_logic lab=HIGH}
C {devices/lab_pin.sym} 2020 610 0 1 {name=l63 sig_type=std_logic lab=OUT_B}
C {devices/lab_pin.sym} 2020 580 0 1 {name=l64 sig_type=std_logic lab=VDDH}
T {wins over MN7, slow enough that WWL stays below VDDH} 1940 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 820 0 0 {name=MN6 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 790 0 1 {name=l65 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 180 820 0 0 {name=l66 sig_type=std_logic lab=OUT_B}
C {devices/lab_pin.sym} 220 850 0 1 {name=l67 sig_type=std_logic lab=VLOW}
C {devices/lab_pin.sym} 220 820 0 1 {name=l68 sig_type=std_logic lab=VLOW}
T {weak keeper, p-well on VLOW} 140 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 820 0 0 {name=MN7 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 580 790 0 1 {name=l69 sig_type=std_logic lab=OUT_B}
C {devices/lab_pin.sym} 540 820 0 0 {name=l70 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 580 850 0 1 {name=l71 sig_type=std_logic lab=VLOW}
C {devices/lab_pin.sym} 580 820 0 1 {name=l72 sig_type=std_logic lab=VLOW}
T {weak keeper, p-well on VLOW} 500 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 920 820 0 0 {name=MP8 L=0.5 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 940 790 0 1 {name=l73 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 900 820 0 0 {name=l74 sig_type=std_logic lab=OUT_B}
C {devices/lab_pin.sym} 940 850 0 1 {name=l75 sig_type=std_logic lab=WWL}
C {devices/lab_pin.sym} 940 820 0 1 {name=l76 sig_type=std_logic lab=VDDH}
T {WWL at 90 % in about 1 ns} 860 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 820 0 0 {name=MN8 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1300 790 0 1 {name=l77 sig_type=std_logic lab=WWL}
C {devices/lab_pin.sym} 1260 820 0 0 {name=l78 sig_type=std_logic lab=OUT_B}
C {devices/lab_pin.sym} 1300 850 0 1 {name=l79 sig_type=std_logic lab=VLOW}
C {devices/lab_pin.sym} 1300 820 0 1 {name=l80 sig_type=std_logic lab=VLOW}
T {moderate, limits the VLOW return pulse} 1220 870 0 0 0.2 0.2 {}
C {devices/capa.sym} 1640 820 0 0 {name=CW1 m=1 value=13f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1640 790 0 1 {name=l81 sig_type=std_logic lab=VLOW}
C {devices/lab_pin.sym} 1640 850 0 1 {name=l82 sig_type=std_logic lab=VDD}
T {VLOW p-well to deep n-well, 6 x 5 um well at 2 V} 1580 870 0 0 0.2 0.2 {}
T {The well junction is its capacitance from the kit pw2dn card, since that diode model gives microamperes of false current in ngspice.} -200 -520 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 -400 0 0 {name=p1 lab=SEL}
C {devices/ipin.sym} -200 -370 0 0 {name=p2 lab=WWL_EN}
C {devices/opin.sym} -200 -340 0 0 {name=p3 lab=WWL}
C {devices/iopin.sym} -200 -310 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -200 -280 0 0 {name=p5 lab=VDDH}
C {devices/iopin.sym} -200 -250 0 0 {name=p6 lab=VLOW}
C {devices/iopin.sym} -200 -220 0 0 {name=p7 lab=VSS}
