cell hold of a 1 that droops and a 0 that rises
* Expected: 1 at 1.72 V drooping 40 mV, 0 at 0.03 V rising 25 mV, 0.172 fA through the 1e-16 S
* gmin at 1.72 V. Both nodes move between the write and 100 ns, which the figures leave out.
vone xone.sn 0 pwl(0 0 50n 0 90n 1.75 95n 1.72 100n 1.72 1.0001m 1.68 1.0002m 1.68)
vzero xzero.sn 0 pwl(0 0 50n 0 90n 0.1 95n 0.03 100n 0.03 1.0001m 0.055 1.0002m 0.055)
.control
tran 1n 1.0002m 0 10u
let gmin_s = 1e-16
.endc
.include $ROOT/bench/measure/cell_hold.spice
.end
