v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Exactly what the layout draws. Its extraction gives the wire loads.} -700 -1200 0 0 0.3 0.3 {}
C {devices/ipin.sym} -600 -1100 0 0 {name=p1 lab=WWL0}
C {devices/ipin.sym} -600 -1080 0 0 {name=p2 lab=WWL1}
C {devices/ipin.sym} -600 -1060 0 0 {name=p3 lab=WWL2}
C {devices/ipin.sym} -600 -1040 0 0 {name=p4 lab=WWL3}
C {devices/ipin.sym} -600 -1020 0 0 {name=p5 lab=WWL4}
C {devices/ipin.sym} -600 -1000 0 0 {name=p6 lab=WWL5}
C {devices/ipin.sym} -600 -980 0 0 {name=p7 lab=WWL6}
C {devices/ipin.sym} -600 -960 0 0 {name=p8 lab=WWL7}
C {devices/ipin.sym} -600 -940 0 0 {name=p9 lab=WWL8}
C {devices/ipin.sym} -600 -920 0 0 {name=p10 lab=WWL9}
C {devices/ipin.sym} -600 -900 0 0 {name=p11 lab=WWL10}
C {devices/ipin.sym} -600 -880 0 0 {name=p12 lab=WWL11}
C {devices/ipin.sym} -600 -860 0 0 {name=p13 lab=WWL12}
C {devices/ipin.sym} -600 -840 0 0 {name=p14 lab=WWL13}
C {devices/ipin.sym} -600 -820 0 0 {name=p15 lab=WWL14}
C {devices/ipin.sym} -600 -800 0 0 {name=p16 lab=WWL15}
C {devices/ipin.sym} -600 -780 0 0 {name=p17 lab=RWL0}
C {devices/ipin.sym} -600 -760 0 0 {name=p18 lab=RWL1}
C {devices/ipin.sym} -600 -740 0 0 {name=p19 lab=RWL2}
C {devices/ipin.sym} -600 -720 0 0 {name=p20 lab=RWL3}
C {devices/ipin.sym} -600 -700 0 0 {name=p21 lab=RWL4}
C {devices/ipin.sym} -600 -680 0 0 {name=p22 lab=RWL5}
C {devices/ipin.sym} -600 -660 0 0 {name=p23 lab=RWL6}
C {devices/ipin.sym} -600 -640 0 0 {name=p24 lab=RWL7}
C {devices/ipin.sym} -600 -620 0 0 {name=p25 lab=RWL8}
C {devices/ipin.sym} -600 -600 0 0 {name=p26 lab=RWL9}
C {devices/ipin.sym} -600 -580 0 0 {name=p27 lab=RWL10}
C {devices/ipin.sym} -600 -560 0 0 {name=p28 lab=RWL11}
C {devices/ipin.sym} -600 -540 0 0 {name=p29 lab=RWL12}
C {devices/ipin.sym} -600 -520 0 0 {name=p30 lab=RWL13}
C {devices/ipin.sym} -600 -500 0 0 {name=p31 lab=RWL14}
C {devices/ipin.sym} -600 -480 0 0 {name=p32 lab=RWL15}
C {devices/ipin.sym} -600 -460 0 0 {name=p33 lab=PRE_b}
C {devices/ipin.sym} -600 -440 0 0 {name=p34 lab=CLAMP_b}
C {devices/ipin.sym} -600 -420 0 0 {name=p35 lab=SAE}
C {devices/ipin.sym} -600 -400 0 0 {name=p36 lab=DATA_b}
C {devices/iopin.sym} -600 -380 0 0 {name=p37 lab=VREF}
C {devices/opin.sym} -600 -360 0 0 {name=p38 lab=ONE_b}
C {devices/opin.sym} -600 -340 0 0 {name=p39 lab=ZERO_b}
C {devices/iopin.sym} -600 -320 0 0 {name=p40 lab=VDD}
C {devices/iopin.sym} -600 -300 0 0 {name=p41 lab=VNEG}
C {devices/iopin.sym} -600 -280 0 0 {name=p42 lab=VSS}
C {gain_cell.sym} 0 -1100 0 0 {name=xcell0}
C {devices/lab_pin.sym} -80 -1140 0 0 {name=l1 sig_type=std_logic lab=WWL0}
C {devices/lab_pin.sym} -80 -1120 0 0 {name=l2 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} -80 -1080 0 0 {name=l3 sig_type=std_logic lab=RWL0}
C {devices/lab_pin.sym} 80 -1140 0 1 {name=l4 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 80 -1080 0 1 {name=l5 sig_type=std_logic lab=VNEG}
C {devices/lab_pin.sym} 80 -1060 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {gain_cell.sym} 0 -940 0 0 {name=xcell1}
C {devices/lab_pin.sym} -80 -980 0 0 {name=l7 sig_type=std_logic lab=WWL1}
C {devices/lab_pin.sym} -80 -960 0 0 {name=l8 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} -80 -920 0 0 {name=l9 sig_type=std_logic lab=RWL1}
C {devices/lab_pin.sym} 80 -980 0 1 {name=l10 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 80 -920 0 1 {name=l11 sig_type=std_logic lab=VNEG}
C {devices/lab_pin.sym} 80 -900 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {gain_cell.sym} 0 -780 0 0 {name=xcell2}
C {devices/lab_pin.sym} -80 -820 0 0 {name=l13 sig_type=std_logic lab=WWL2}
C {devices/lab_pin.sym} -80 -800 0 0 {name=l14 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} -80 -760 0 0 {name=l15 sig_type=std_logic lab=RWL2}
C {devices/lab_pin.sym} 80 -820 0 1 {name=l16 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 80 -760 0 1 {name=l17 sig_type=std_logic lab=VNEG}
C {devices/lab_pin.sym} 80 -740 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {gain_cell.sym} 0 -620 0 0 {name=xcell3}
C {devices/lab_pin.sym} -80 -660 0 0 {name=l19 sig_type=std_logic lab=WWL3}
C {devices/lab_pin.sym} -80 -640 0 0 {name=l20 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} -80 -600 0 0 {name=l21 sig_type=std_logic lab=RWL3}
C {devices/lab_pin.sym} 80 -660 0 1 {name=l22 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 80 -600 0 1 {name=l23 sig_type=std_logic lab=VNEG}
C {devices/lab_pin.sym} 80 -580 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {gain_cell.sym} 0 -460 0 0 {name=xcell4}
C {devices/lab_pin.sym} -80 -500 0 0 {name=l25 sig_type=std_logic lab=WWL4}
C {devices/lab_pin.sym} -80 -480 0 0 {name=l26 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} -80 -440 0 0 {name=l27 sig_type=std_logic lab=RWL4}
C {devices/lab_pin.sym} 80 -500 0 1 {name=l28 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 80 -440 0 1 {name=l29 sig_type=std_logic lab=VNEG}
C {devices/lab_pin.sym} 80 -420 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {gain_cell.sym} 0 -300 0 0 {name=xcell5}
C {devices/lab_pin.sym} -80 -340 0 0 {name=l31 sig_type=std_logic lab=WWL5}
C {devices/lab_pin.sym} -80 -320 0 0 {name=l32 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} -80 -280 0 0 {name=l33 sig_type=std_logic lab=RWL5}
C {devices/lab_pin.sym} 80 -340 0 1 {name=l34 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 80 -280 0 1 {name=l35 sig_type=std_logic lab=VNEG}
C {devices/lab_pin.sym} 80 -260 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {gain_cell.sym} 0 -140 0 0 {name=xcell6}
C {devices/lab_pin.sym} -80 -180 0 0 {name=l37 sig_type=std_logic lab=WWL6}
C {devices/lab_pin.sym} -80 -160 0 0 {name=l38 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} -80 -120 0 0 {name=l39 sig_type=std_logic lab=RWL6}
C {devices/lab_pin.sym} 80 -180 0 1 {name=l40 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 80 -120 0 1 {name=l41 sig_type=std_logic lab=VNEG}
C {devices/lab_pin.sym} 80 -100 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {gain_cell.sym} 0 20 0 0 {name=xcell7}
C {devices/lab_pin.sym} -80 -20 0 0 {name=l43 sig_type=std_logic lab=WWL7}
C {devices/lab_pin.sym} -80 0 0 0 {name=l44 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} -80 40 0 0 {name=l45 sig_type=std_logic lab=RWL7}
C {devices/lab_pin.sym} 80 -20 0 1 {name=l46 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 80 40 0 1 {name=l47 sig_type=std_logic lab=VNEG}
C {devices/lab_pin.sym} 80 60 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {gain_cell.sym} 0 180 0 0 {name=xcell8}
C {devices/lab_pin.sym} -80 140 0 0 {name=l49 sig_type=std_logic lab=WWL8}
C {devices/lab_pin.sym} -80 160 0 0 {name=l50 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} -80 200 0 0 {name=l51 sig_type=std_logic lab=RWL8}
C {devices/lab_pin.sym} 80 140 0 1 {name=l52 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 80 200 0 1 {name=l53 sig_type=std_logic lab=VNEG}
C {devices/lab_pin.sym} 80 220 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {gain_cell.sym} 0 340 0 0 {name=xcell9}
C {devices/lab_pin.sym} -80 300 0 0 {name=l55 sig_type=std_logic lab=WWL9}
C {devices/lab_pin.sym} -80 320 0 0 {name=l56 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} -80 360 0 0 {name=l57 sig_type=std_logic lab=RWL9}
C {devices/lab_pin.sym} 80 300 0 1 {name=l58 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 80 360 0 1 {name=l59 sig_type=std_logic lab=VNEG}
C {devices/lab_pin.sym} 80 380 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {gain_cell.sym} 0 500 0 0 {name=xcell10}
C {devices/lab_pin.sym} -80 460 0 0 {name=l61 sig_type=std_logic lab=WWL10}
C {devices/lab_pin.sym} -80 480 0 0 {name=l62 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} -80 520 0 0 {name=l63 sig_type=std_logic lab=RWL10}
C {devices/lab_pin.sym} 80 460 0 1 {name=l64 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 80 520 0 1 {name=l65 sig_type=std_logic lab=VNEG}
C {devices/lab_pin.sym} 80 540 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {gain_cell.sym} 0 660 0 0 {name=xcell11}
C {devices/lab_pin.sym} -80 620 0 0 {name=l67 sig_type=std_logic lab=WWL11}
C {devices/lab_pin.sym} -80 640 0 0 {name=l68 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} -80 680 0 0 {name=l69 sig_type=std_logic lab=RWL11}
C {devices/lab_pin.sym} 80 620 0 1 {name=l70 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 80 680 0 1 {name=l71 sig_type=std_logic lab=VNEG}
C {devices/lab_pin.sym} 80 700 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {gain_cell.sym} 0 820 0 0 {name=xcell12}
C {devices/lab_pin.sym} -80 780 0 0 {name=l73 sig_type=std_logic lab=WWL12}
C {devices/lab_pin.sym} -80 800 0 0 {name=l74 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} -80 840 0 0 {name=l75 sig_type=std_logic lab=RWL12}
C {devices/lab_pin.sym} 80 780 0 1 {name=l76 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 80 840 0 1 {name=l77 sig_type=std_logic lab=VNEG}
C {devices/lab_pin.sym} 80 860 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {gain_cell.sym} 0 980 0 0 {name=xcell13}
C {devices/lab_pin.sym} -80 940 0 0 {name=l79 sig_type=std_logic lab=WWL13}
C {devices/lab_pin.sym} -80 960 0 0 {name=l80 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} -80 1000 0 0 {name=l81 sig_type=std_logic lab=RWL13}
C {devices/lab_pin.sym} 80 940 0 1 {name=l82 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 80 1000 0 1 {name=l83 sig_type=std_logic lab=VNEG}
C {devices/lab_pin.sym} 80 1020 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {gain_cell.sym} 0 1140 0 0 {name=xcell14}
C {devices/lab_pin.sym} -80 1100 0 0 {name=l85 sig_type=std_logic lab=WWL14}
C {devices/lab_pin.sym} -80 1120 0 0 {name=l86 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} -80 1160 0 0 {name=l87 sig_type=std_logic lab=RWL14}
C {devices/lab_pin.sym} 80 1100 0 1 {name=l88 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 80 1160 0 1 {name=l89 sig_type=std_logic lab=VNEG}
C {devices/lab_pin.sym} 80 1180 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {gain_cell.sym} 0 1300 0 0 {name=xcell15}
C {devices/lab_pin.sym} -80 1260 0 0 {name=l91 sig_type=std_logic lab=WWL15}
C {devices/lab_pin.sym} -80 1280 0 0 {name=l92 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} -80 1320 0 0 {name=l93 sig_type=std_logic lab=RWL15}
C {devices/lab_pin.sym} 80 1260 0 1 {name=l94 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 80 1320 0 1 {name=l95 sig_type=std_logic lab=VNEG}
C {devices/lab_pin.sym} 80 1340 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {rbl_precharge.sym} 500 -1100 0 0 {name=xprecharge}
C {devices/lab_pin.sym} 400 -1110 0 0 {name=l97 sig_type=std_logic lab=PRE_b}
C {devices/lab_pin.sym} 400 -1090 0 0 {name=l98 sig_type=std_logic lab=CLAMP_b}
C {devices/lab_pin.sym} 600 -1110 0 1 {name=l99 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 600 -1090 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {ref_sample.sym} 500 -900 0 0 {name=xreference}
C {devices/lab_pin.sym} 400 -910 0 0 {name=l101 sig_type=std_logic lab=PRE_b}
C {devices/lab_pin.sym} 400 -890 0 0 {name=l102 sig_type=std_logic lab=CLAMP_b}
C {devices/lab_pin.sym} 600 -910 0 1 {name=l103 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 600 -890 0 1 {name=l104 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 600 -870 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 -850 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {sense_amp.sym} 500 -650 0 0 {name=xsense}
C {devices/lab_pin.sym} 400 -680 0 0 {name=l107 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 400 -660 0 0 {name=l108 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 400 -640 0 0 {name=l109 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 600 -680 0 1 {name=l110 sig_type=std_logic lab=ONE_b}
C {devices/lab_pin.sym} 600 -660 0 1 {name=l111 sig_type=std_logic lab=ZERO_b}
C {devices/lab_pin.sym} 500 -720 0 0 {name=l112 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 -580 0 0 {name=l113 sig_type=std_logic lab=VSS}
C {wbl_driver.sym} 500 -400 0 0 {name=xwrite}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l114 sig_type=std_logic lab=DATA_b}
C {devices/lab_pin.sym} 580 -400 0 1 {name=l115 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} 500 -460 0 0 {name=l116 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 -340 0 0 {name=l117 sig_type=std_logic lab=VSS}
