write transistor leakage from square-law transistors and resistors with a temperature coefficient
* Expected: each channel kp/2 (VGS - 0.5 V)^2 at its own fixed 27 C, 2.5, 4.9, 8.1 and 0.4 uA for
* gates at 1.0, 1.2, 1.4 and 0.7 V, the same at both temperatures. Each node adds 1.6 V over its
* resistor, 1.6, 0.8, 0.4 and 3.2 uA at 27 C and 1/1.43 of that at 70 C (tc1 0.01 per K).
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
xtest gtest xtest.sn cell load=0.5e6
vsn0 xvgs0.sn 0 1.6
vsn2 xvgs2.sn 0 1.6
vsn4 xvgs4.sn 0 1.6
vsntest xtest.sn 0 1.6
.include $ROOT/bench/measure/cell_leakage.spice
.end
