register timing against a flop whose Q never moves
* Expected: a failed measure, since Q never rises after the second edge
* Otherwise as measure_register_a.sp
.param vdd=1.8
.param skew=5n first=0 second=1 back=47.3n
vvdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
vd d 0 pwl(0 {first*vdd} {12n-skew} {first*vdd} {12n-skew+100p} {second*vdd} {back} {second*vdd} {back+100p} {first*vdd})
vq q 0 {first*vdd}
.include $ROOT/bench/measure/register.spice
.end
