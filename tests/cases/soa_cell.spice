* A two-stage buffer standing in for a kit cell: flat, with junction areas
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 a_27_47 A VGND VNB sky130_fd_pr__special_nfet_01v8 ad=0.11 pd=1.36 as=0.11 ps=1.36 w=0.42 l=0.15
X1 a_27_47 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.17 pd=1.8 as=0.17 ps=1.8 w=0.64 l=0.15
X2 X a_27_47 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.17 pd=1.82 as=0.17 ps=1.82 w=0.65 l=0.15
X3 X a_27_47 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
Cw0 A a_27_47 5e-17
.ends sky130_fd_sc_hd__buf_1
