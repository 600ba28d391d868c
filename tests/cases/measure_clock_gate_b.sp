clock gate timing against a gate with a known window, falling GCLK and disabling worst
* Expected: delay 0.35 ns rising and 0.55 ns falling, setup 0.15 ns enabling and 0.25 ns
* disabling, hold 0.22 ns enabling and 0.06 ns disabling
.param vdd=1.8
.param skew=5n first=0 second=1 back=47.3n
.param delay_rise=0.35n delay_fall=0.55n
.param setup_enable=0.15n setup_disable=0.25n hold_enable=0.22n hold_disable=0.06n
.include $ROOT/tests/cases/measure_clock_gate.spice
.include $ROOT/bench/measure/clock_gate.spice
.end
