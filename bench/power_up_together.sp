power-up with every supply together
.include $ROOT/bench/power_up.spice
.control
let vref_level = vdd_level - 0.2
alter @vsupply_vdd[pwl] = [ 0 0 20n 0 35n $&vdd_level ]
alter @vsupply_vref[pwl] = [ 0 0 20n 0 35n $&vref_level ]
alter @vsupply_pins[pwl] = [ 0 0 20n 0 35n $&vdd_level ]
alter @vsupply_vddh[pwl] = [ 0 0 20n 0 35n $&vddh_level ]
alter @vsupply_vneg[pwl] = [ 0 0 20n 0 35n $&vneg_level ]
.endc
.include $ROOT/bench/power_up_run.spice
.end
