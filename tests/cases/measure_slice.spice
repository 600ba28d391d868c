* Probe names of a drawn slice, each driven from the deck
.subckt measure_slice bitline reference cell0 cell1 cell2 cell3 cell4 cell5 cell6 cell7 cell8 cell9
+ cell10 cell11 cell12 cell13 cell14 cell15
vbitline rbl bitline 0
vreference ref reference 0
vcell0 xcell0_sn cell0 0
vcell1 xcell1_sn cell1 0
vcell2 xcell2_sn cell2 0
vcell3 xcell3_sn cell3 0
vcell4 xcell4_sn cell4 0
vcell5 xcell5_sn cell5 0
vcell6 xcell6_sn cell6 0
vcell7 xcell7_sn cell7 0
vcell8 xcell8_sn cell8 0
vcell9 xcell9_sn cell9 0
vcell10 xcell10_sn cell10 0
vcell11 xcell11_sn cell11 0
vcell12 xcell12_sn cell12 0
vcell13 xcell13_sn cell13 0
vcell14 xcell14_sn cell14 0
vcell15 xcell15_sn cell15 0
.ends measure_slice
