gain cell hold with the write transistor held hard off
* kit path and project root are filled in by the runner, ngspice expands no variables
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/build/gain_cell.spice
.temp 27

* junction gmin at 1e-16 S, so the droop is the devices' own
.option gmin=1e-16 abstol=1e-16

* write about 1.6 V, then MW gate to -1 V and WBL to 0 V
vwwl wwl 0 pwl(0 3.3 20n 3.3 20.5n -1)
vwbl wbl 0 pwl(0 1.64 40n 1.64 40.5n 0)
vrwl rwl 0 1.8
vrbl rbl 0 1.8
vneg vneg 0 -0.2
xcell wwl wbl rwl rbl vneg 0 gain_cell

.control
set num_threads=1
save v(xcell.sn)
tran 1n 1.0002m 0 10u
let gmin_s = 1e-16
meas tran sn_start find v(xcell.sn) at=100n
meas tran sn_end find v(xcell.sn) at=1.0001m
let droop_mv = (sn_start - sn_end)*1000
let gmin_sn_fa = gmin_s*sn_start*1e15
echo sn_start_v = $&sn_start
echo droop_mv = $&droop_mv
echo gmin_sn_fa = $&gmin_sn_fa
.endc
.end
