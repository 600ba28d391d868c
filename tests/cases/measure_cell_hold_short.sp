cell hold that stops before the end of the millisecond
* Expected: a failed measure, since the run ends at 0.9 ms
* Otherwise as measure_cell_hold.sp
vone xone.sn 0 pwl(0 0 50n 0 90n 1.75 95n 1.72 100n 1.72 1.0001m 1.68 1.0002m 1.68)
vzero xzero.sn 0 pwl(0 0 50n 0 90n 0.1 95n 0.03 100n 0.03 1.0001m 0.055 1.0002m 0.055)
.control
tran 1n 0.9m 0 10u
let gmin_s = 1e-16
.endc
.include $ROOT/bench/measure/cell_hold.spice
.end
