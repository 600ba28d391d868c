power-up with VDDH and VNEG together, then VDD with VREF and the pins
.include $ROOT/bench/power_up.spice
.control
let vref_level = vdd_level - 0.2
alter @vsupply_vdd[pwl] = [ 0 0 30n 0 45n $&vdd_level ]
alter @vsupply_vref[pwl] = [ 0 0 30n 0 45n $&vref_level ]
alter @vsupply_pins[pwl] = [ 0 0 30n 0 45n $&vdd_level ]
alter @vsupply_vddh[pwl] = [ 0 0 10n 0 25n $&vddh_level ]
alter @vsupply_vneg[pwl] = [ 0 0 10n 0 25n $&vneg_level ]
.endc
.include $ROOT/bench/power_up_run.spice
.end
