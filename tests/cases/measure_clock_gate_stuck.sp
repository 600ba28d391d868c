clock gate timing against a gate whose GCLK never rises
* Expected: a failed measure, since GCLK never rises after the second edge
* Otherwise as measure_clock_gate_a.sp
.param vdd=1.8
.param skew=5n first=0 second=1 back=47.3n
vvdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
vwe we 0 pwl(0 {first*vdd} {12n-skew} {first*vdd} {12n-skew+100p} {second*vdd} {back} {second*vdd} {back+100p} {first*vdd})
vgclk gclk 0 0
.include $ROOT/bench/measure/clock_gate.spice
.end
