clock_gate: clock to GCLK, setup and hold of WE at the macro's pins, and the device margin with WE and RE at every phase
.include $ROOT/bench/clock_gate.spice
vsupply vdd 0 {vdd}
vsource_clk source_clk 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)

* TIMED WE
* RE high, so the gate passes the clock when WE is high. WE is first, then second from
* 12 ns less skew until back, then first again. The clock's second edge, at 12 ns, takes it.
.param skew=5n first=0 second=1 back=47.3n
vsource_we source_we 0 pwl(0 {first*vdd} {12n-skew} {first*vdd} {12n-skew+100p} {second*vdd} {back} {second*vdd} {back+100p} {first*vdd})
vsource_re source_re 0 {vdd}

* WALKING WE AND RE
* Half periods of 10.475 ns and 10.7125 ns walk their edges along the 10 ns clock cycle
vsource_walk_we source_walk_we 0 pulse(0 {vdd} 20.1n 100p 100p 10.375n 20.95n)
vsource_walk_re source_walk_re 0 pulse(0 {vdd} 23.3n 100p 100p 10.6125n 21.425n)
vsource_d0 source_d0 0 pulse(0 {vdd} 21.7n 100p 100p 10.375n 20.95n)
vsource_d1 source_d1 0 pulse(0 {vdd} 24.9n 100p 100p 10.375n 20.95n)

* LOADS
* GCLK of the timed gate carries 16 register clock pins and the row wire; the walking gate's
* carries the other 14. The clock also drives timing_control.
cload_clock clock 0 15f
cload_gclk gclk 0 60f
cload_walk_gclk walk_gclk 0 52f
cload_q0 q0 0 5f
cload_q1 q1 0 5f

* CLOCK TO GCLK, SETUP AND HOLD
.include $ROOT/bench/measure/clock_gate.spice

.control
* DEVICE MARGIN
* 20 cycles with WE, RE and D at every phase of the clock
alterparam skew = 5n
alterparam back = 47.3n
alterparam first = 0
alterparam second = 1
save all
reset
* Keep steps of at most 10 ps here: against 3.7 ps, the least margin read up to 4 mV high
* at 37 ps and up to 2 mV at 10 ps, where a sharp overshoot sets it
tran 10p 230n
.endc

.include $ROOT/build/soa/clock_gate.spice

* The gates', registers' and clock buffer's own devices; the kit pin drivers are the bench's
.include $ROOT/bench/measure/thin_margin.spice
.end
