* RAMP AND MARGINS
* Supply ramps end by 50 ns in every order; the device-limit block then takes the least
* margin over the ramp, with the well junctions that the function bench checks.
.control
tran 0.1n 60n
.endc
.include $ROOT/build/soa/slice.spice
.include $ROOT/bench/well_junctions.spice
.include $ROOT/bench/measure/power_up.spice
