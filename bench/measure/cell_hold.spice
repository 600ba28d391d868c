* HOLD OF A 1 AND A 0
.control
meas tran one_start find v(xone.sn) at=100n
meas tran one_end find v(xone.sn) at=1.0001m
meas tran zero_start find v(xzero.sn) at=100n
meas tran zero_end find v(xzero.sn) at=1.0001m
let droop_one = (one_start - one_end)*1000
let rise_zero = (zero_end - zero_start)*1000
let gmin_current = gmin_s*one_start*1e15
echo sn1_start_v = $&one_start
echo sn1_droop_mv = $&droop_one
echo sn0_start_v = $&zero_start
echo sn0_rise_mv = $&rise_zero
echo gmin_sn1_fa = $&gmin_current
.endc
