hold: gain cell 1 ms hold of a 1 and a 0, write bitlines opposite, storage nodes written for the datasheet
* gmin and abstol at 1e-16, since the kit's default gmin leaks picoamperes from SN
.option gmin=1e-16 abstol=1e-16

* SUPPLIES
* Read port idle at VDD
vdd vdd 0 {vdd}
vneg vneg 0 {vneg}

* WRITE, THEN HOLD
* Both cells written by one WWL pulse, then each write bitline turned over at 30 ns
vwwl wwl 0 pwl(0 {vneg} 10n {vneg} 10.3n {vddh} 20n {vddh} 20.3n {vneg})
vwblone wblone 0 pwl(0 {vdd} 30n {vdd} 30.2n 0)
vwblzero wblzero 0 pwl(0 0 30n 0 30.2n {vdd})
xone wwl wblone vdd vdd vneg 0 gain_cell
xzero wwl wblzero vdd vdd vneg 0 gain_cell

.control
save v(xone.sn) v(xzero.sn)
tran 1n 1.0002m 0 10u

* WAVEFORMS
* From 100 ns, where the droop is measured, so the write stays off the plot. Ranges take
* indices, not times.
let before = mean(time lt 100e-9) * length(time)
let last = length(time) - 1
set first = "$&before"
set last = "$&last"
let one = v(xone.sn)
let zero = v(xzero.sn)
set source = $curplot
setplot new
let hold_time = {$source}.time[$first,$last]
let one = {$source}.one[$first,$last]
let zero = {$source}.zero[$first,$last]
setscale hold_time
set wr_singlescale
wrdata sn_one.dat one
wrdata sn_zero.dat zero
setplot $source

* DROOP
let gmin = 1e-16
meas tran one_start find v(xone.sn) at=100n
meas tran one_end find v(xone.sn) at=1.0001m
meas tran zero_start find v(xzero.sn) at=100n
meas tran zero_end find v(xzero.sn) at=1.0001m
let droop_one_mv = (one_start - one_end) * 1e3
let rise_zero_mv = (zero_end - zero_start) * 1e3
let gmin_one_fa = gmin * one_start * 1e15
* C_SN at 1.6 V from the gain cell characterisation
let c_sn = 20.5e-15
let droop_over_gmin = c_sn * (one_start - one_end) / 1e-3 / (gmin * one_start)
echo "sn_one_start_v = $&one_start"
echo "sn_droop_one_mv = $&droop_one_mv"
echo "sn_zero_start_v = $&zero_start"
echo "sn_rise_zero_mv = $&rise_zero_mv"
echo "gmin_current_one_fa = $&gmin_one_fa"
echo "droop_over_gmin = $&droop_over_gmin"
.endc
.end
