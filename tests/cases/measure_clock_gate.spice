* GATE WITH A KNOWN WINDOW
* The bench's clock and WE at the gate's pins, without the pin drivers. The clock's half
* points are at 2.05 ns and 12.05 ns rising and 7.05 ns and 17.05 ns falling, and WE's at 12 ns
* less skew plus 50 ps until back plus 50 ps, so a trial's setup is skew and its hold is back
* less 12 ns. The gate takes the new WE at the second edge when both lie inside its window,
* and otherwise keeps the first. GCLK crosses half VDD its delays after the clock's edges
* while the gate is enabled.
vvdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
vwe we 0 pwl(0 {first*vdd} {12n-skew} {first*vdd} {12n-skew+100p} {second*vdd} {back} {second*vdd} {back+100p} {first*vdd})
.param enabling={second > first}
.param taken={skew >= (enabling ? setup_enable : setup_disable) && back - 12n >= (enabling ? hold_enable : hold_disable)}
.param enabled={taken ? second : first}
vgclk gclk 0 pwl(0 0
+ {2.05n+delay_rise-20p} 0 {2.05n+delay_rise+20p} {first*vdd}
+ {7.05n+delay_fall-20p} {first*vdd} {7.05n+delay_fall+20p} 0
+ {12.05n+delay_rise-20p} 0 {12.05n+delay_rise+20p} {enabled*vdd}
+ {17.05n+delay_fall-20p} {enabled*vdd} {17.05n+delay_fall+20p} 0)
