clock gate timing against a gate with a known window, rising GCLK and enabling worst
* Expected: delay 0.50 ns rising and 0.40 ns falling, setup 0.30 ns enabling and 0.20 ns
* disabling, hold 0.08 ns enabling and 0.16 ns disabling; each search ends up to one step
* (15.6 ps setup, 30.5 ps hold) past its window
.param vdd=1.8
.param skew=5n first=0 second=1 back=47.3n
.param delay_rise=0.5n delay_fall=0.4n
.param setup_enable=0.3n setup_disable=0.2n hold_enable=0.08n hold_disable=0.16n
.include $ROOT/tests/cases/measure_clock_gate.spice
.include $ROOT/bench/measure/clock_gate.spice
.end
