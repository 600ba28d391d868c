strobe count and VLOW switch overlap, a strobe twice, once missing and once in an idle cycle
* Expected: 3 strobe errors (2 pulses at 20n, none at 30n, 1 at 40n); 3 uA overlap peak over
* 20 steps of 0.1 ns
* Cycles at 10n to 50n, reads at 20n, 30n and 50n. The VNEG switch carries 3 uA from 20n to
* 23n, the VSS switch 5 uA from 21n to 24n, so both conduct for 2 ns; alone, each carries
* 8 uA later. From 50n both carry 0.8 uA, under the 1 uA that counts.
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b
msky130_fd_pr__nfet_g5v0d10v5 d g s b stand_in w=10u l=1u
.model stand_in nmos level=1 vto=0.5 kp=1e-3
.ends
vvdd vdd 0 1.8
vsae xmacro.sae 0 PWL(0 0 21.5n 0 21.6n 1.8 22.5n 1.8 22.6n 0 24.5n 0 24.6n 1.8 25.5n 1.8 25.6n 0
+ 41.5n 0 41.6n 1.8 42.5n 1.8 42.6n 0 51.5n 0 51.6n 1.8 52.5n 1.8 52.6n 0)
* SWITCH CURRENTS
* Forced into each drain, the gate held high
vgate gate 0 3.3
ivneg 0 drain_vneg PWL(0 0 20n 0 20.1n 3u 23n 3u 23.1n 0 40n 0 40.1n 8u 42n 8u 42.1n 0
+ 50n 0 50.1n 0.8u)
ivss 0 drain_vss PWL(0 0 21n 0 21.1n 5u 24n 5u 24.1n 0 45n 0 45.1n 8u 47n 8u 47.1n 0
+ 50n 0 50.1n 0.8u)
xmacro.xperiphery.xvlow.xmvneg drain_vneg gate 0 0 sky130_fd_pr__nfet_g5v0d10v5
xmacro.xperiphery.xvlow.xmvss drain_vss gate 0 0 sky130_fd_pr__nfet_g5v0d10v5
.save all @m.xmacro.xperiphery.xvlow.xmvneg.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xmacro.xperiphery.xvlow.xmvss.msky130_fd_pr__nfet_g5v0d10v5[id]
* Output on a 0.1 ns grid, so that the overlap's steps count its length
.option interp
.control
tran 0.1n 65n
compose cycle_edges values 10e-9 20e-9 30e-9 40e-9 50e-9
compose cycle_reads values 0 1 1 0 1
.endc
.include $ROOT/bench/macro_checks.spice
.control
echo "strobe_errors = $&strobe_errors"
echo "overlap_steps = $&overlap_steps"
echo "overlap_peak_ua = $&overlap_peak_ua"
.endc
.end
