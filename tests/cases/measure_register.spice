* FLOP WITH A KNOWN WINDOW
* The bench's clock and D at the register's pins, without the pin drivers. The clock's half
* point is at 12.05 ns, and D's at 12 ns less skew plus 50 ps until back plus 50 ps, so a
* trial's setup is skew and its hold is back less 12 ns. Q takes the new level at the
* second edge when both lie inside the flop's window, and crosses half VDD the clock to Q
* after the edge; otherwise Q keeps the level taken at the first edge.
vvdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
vd d 0 pwl(0 {first*vdd} {12n-skew} {first*vdd} {12n-skew+100p} {second*vdd} {back} {second*vdd} {back+100p} {first*vdd})
.param rising={second > first}
.param delay={rising ? delay_rise : delay_fall}
.param taken={skew >= (rising ? setup_rise : setup_fall) && back - 12n >= (rising ? hold_rise : hold_fall)}
.param level={taken ? second : first}
vq q 0 pwl(0 {first*vdd} {12.05n+delay-20p} {first*vdd} {12.05n+delay+20p} {level*vdd})
