power-up with VDD, VREF and the pins first, then VDDH and VNEG together
.include $ROOT/bench/power_up.spice
.control
let vref_level = vdd_level - 0.2
alter @vsupply_vdd[pwl] = [ 0 0 10n 0 25n $&vdd_level ]
alter @vsupply_vref[pwl] = [ 0 0 10n 0 25n $&vref_level ]
alter @vsupply_pins[pwl] = [ 0 0 10n 0 25n $&vdd_level ]
alter @vsupply_vddh[pwl] = [ 0 0 30n 0 45n $&vddh_level ]
alter @vsupply_vneg[pwl] = [ 0 0 30n 0 45n $&vneg_level ]
.endc
.include $ROOT/bench/power_up_run.spice
.end
