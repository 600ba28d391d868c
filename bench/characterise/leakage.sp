write transistor leakage, SN at 1.6 V, WBL at 0 V
* $-names are filled in by scripts/characterise.tcl, ngspice expands no variables
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $CORNER
.include $ROOT/build/gain_cell.spice
.temp $TEMP
.param vdd=$VDD
* gmin far below the femtoampere currents measured here
.option gmin=1e-19 abstol=1e-21

* idle read port
vdd vdd 0 {vdd}

* gate and body at the VGS value, as in a hold with WBL at 0 V
vgate0 g0 0 0
vgate2 g2 0 -0.2
vgate4 g4 0 -0.4
vwbl wbl 0 0
xvgs0 g0 wbl vdd vdd g0 0 gain_cell
xvgs2 g2 wbl vdd vdd g2 0 gain_cell
xvgs4 g4 wbl vdd vdd g4 0 gain_cell

* test mode: gate at 0 V, body stays at -0.2 V
xtest g0 wbl vdd vdd g2 0 gain_cell

vsn0 xvgs0.sn 0 1.6
vsn2 xvgs2.sn 0 1.6
vsn4 xvgs4.sn 0 1.6
vsntest xtest.sn 0 1.6

.control
set num_threads=1
.endc

.include $ROOT/bench/measure/cell_leakage.spice
.end
