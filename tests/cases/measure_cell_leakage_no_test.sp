write transistor leakage without the test-mode cell
* Expected: an error, since the test-mode cell's transistor is missing
* Otherwise as measure_cell_leakage.sp
.subckt channel d g s b
msky130_fd_pr__nfet_g5v0d10v5 d g s b square W=1u L=1u temp=27
.ends
.subckt cell g sn params: load=1e6
xmw sn g 0 0 channel
rload sn 0 {load} tc1=0.01
.ends
.model square nmos level=1 vto=0.5 kp=20u
vgate0 g0 0 1.0
vgate2 g2 0 1.2
vgate4 g4 0 1.4
vgatetest gtest 0 0.7
xvgs0 g0 xvgs0.sn cell load=1e6
xvgs2 g2 xvgs2.sn cell load=2e6
xvgs4 g4 xvgs4.sn cell load=4e6
vsn0 xvgs0.sn 0 1.6
vsn2 xvgs2.sn 0 1.6
vsn4 xvgs4.sn 0 1.6
rtest xtest.sn 0 1e6
vsntest xtest.sn 0 1.6
.include $ROOT/bench/measure/cell_leakage.spice
.end
