register: clock to Q, setup and hold at the macro's pins, and the device margin with D at every phase
.include $ROOT/bench/register.spice
vsupply vdd 0 {vdd}
vsource_clk source_clk 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)

* TIMED D
* Level first, then second from 12 ns less skew until back, then first again. The clock's
* second edge, at 20 ns, takes it.
.param skew=5n first=0 second=1 back=47.3n
vsource_d source_d 0 pwl(0 {first*vdd} {12n-skew} {first*vdd} {12n-skew+100p} {second*vdd} {back} {second*vdd} {back+100p} {first*vdd})

* WALKING D
* Half periods of 10.475 ns move each edge 0.475 ns along the clock cycle, so 20 cycles
* cover its whole 10 ns
vsource_d0 source_d0 0 pulse(0 {vdd} 20.1n 100p 100p 10.375n 20.95n)
vsource_d1 source_d1 0 pulse(0 {vdd} 21.7n 100p 100p 10.375n 20.95n)
vsource_d2 source_d2 0 pulse(0 {vdd} 23.3n 100p 100p 10.375n 20.95n)
vsource_d3 source_d3 0 pulse(0 {vdd} 24.9n 100p 100p 10.375n 20.95n)

* LOADS
* The macro's clock also drives timing_control and the clock gate; Q drives the decoder
cload_clock clock 0 15f
cload_q q 0 10f
cload_q0 q0 0 10f
cload_q1 q1 0 10f
cload_q2 q2 0 10f
cload_q3 q3 0 10f

* CLOCK TO Q, SETUP AND HOLD
.include $ROOT/bench/measure/register.spice

.control
* DEVICE MARGIN
* 20 cycles with D at every phase of the clock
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

.include $ROOT/build/soa/register.spice

* The registers' and the clock buffer's own devices; the kit pin drivers are the bench's
.include $ROOT/bench/measure/thin_margin.spice
.end
