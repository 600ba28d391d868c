register timing against a flop with a known window, rising Q and rising D worst
* Expected: clock to Q 0.40 ns rising and 0.30 ns falling, setup 0.25 ns for a rising D and
* 0.18 ns for a falling one, hold 0.09 ns for a rising D and 0.15 ns for a falling one; each
* search ends up to one step (15.6 ps setup, 30.5 ps hold) past its window
.param vdd=1.8
.param skew=5n first=0 second=1 back=47.3n
.param delay_rise=0.4n delay_fall=0.3n
.param setup_rise=0.25n setup_fall=0.18n hold_rise=0.09n hold_fall=0.15n
.include $ROOT/tests/cases/measure_register.spice
.include $ROOT/bench/measure/register.spice
.end
