register timing against a flop with a known window, falling Q and falling D worst
* Expected: clock to Q 0.35 ns rising and 0.45 ns falling, setup 0.12 ns for a rising D and
* 0.30 ns for a falling one, hold 0.20 ns for a rising D and 0.05 ns for a falling one
.param vdd=1.8
.param skew=5n first=0 second=1 back=47.3n
.param delay_rise=0.35n delay_fall=0.45n
.param setup_rise=0.12n setup_fall=0.3n hold_rise=0.2n hold_fall=0.05n
.include $ROOT/tests/cases/measure_register.spice
.include $ROOT/bench/measure/register.spice
.end
