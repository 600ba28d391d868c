gain cell 1 ms hold of a 1 and a 0, write bitlines opposite
* $-names are filled in by scripts/characterise.tcl, ngspice expands no variables
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $CORNER
.include $ROOT/build/gain_cell.spice
.temp $TEMP
.param vdd=$VDD vddh=$VDDH vneg=$VNEG
.option gmin=1e-16 abstol=1e-16

* supplies, read port idle
vdd vdd 0 {vdd}
vneg vneg 0 {vneg}

* write both cells, then turn each write bitline over
vwwl wwl 0 pwl(0 {vneg} 10n {vneg} 10.3n {vddh} 20n {vddh} 20.3n {vneg})
vwblone wblone 0 pwl(0 {vdd} 30n {vdd} 30.2n 0)
vwblzero wblzero 0 pwl(0 0 30n 0 30.2n {vdd})
xone wwl wblone vdd vdd vneg 0 gain_cell
xzero wwl wblzero vdd vdd vneg 0 gain_cell

.control
set num_threads=1
save v(xone.sn) v(xzero.sn)
tran 1n 1.0002m 0 10u
let gmin_s = 1e-16
.endc

.include $ROOT/bench/measure/cell_hold.spice
.end
