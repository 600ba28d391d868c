strobe count with no VLOW switches in the deck
* Expected: a failed run, since the switch currents are missing
* Otherwise as measure_strobes_a.sp
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b
msky130_fd_pr__nfet_g5v0d10v5 d g s b stand_in w=10u l=1u
.model stand_in nmos level=1 vto=0.5 kp=1e-3
.ends
vvdd vdd 0 1.8
vsae xmacro.sae 0 PWL(0 0 21.5n 0 21.6n 1.8 22.5n 1.8 22.6n 0 31.5n 0 31.6n 1.8 32.5n 1.8 32.6n 0
+ 58.5n 0 58.6n 1.8 60.5n 1.8 60.6n 0)
* SWITCH CURRENTS
* Forced into each drain, the gate held high
vgate gate 0 3.3
ivneg 0 drain_vneg PWL(0 0 20n 0 20.1n 5u 23n 5u 23.1n 0 40n 0 40.1n 8u 42n 8u 42.1n 0)
ivss 0 drain_vss PWL(0 0 22n 0 22.1n 3u 25n 3u 25.1n 0 45n 0 45.1n 8u 47n 8u 47.1n 0)
rdrain_vneg drain_vneg 0 1k
rdrain_vss drain_vss 0 1k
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
