gain cell storage-node capacitance, small signal
* $-names are filled in by scripts/characterise.tcl, ngspice expands no variables
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $CORNER
.include $ROOT/build/gain_cell.spice
.temp $TEMP
.param vdd=$VDD vneg=$VNEG
.option gmin=1e-16 abstol=1e-18

* supplies
vdd vdd 0 {vdd}
vneg vneg 0 {vneg}
vwbl wbl 0 0

* idle bias, SN at 0 V and 1.6 V, and 1.6 V with RWL at 0 V (read)
xzero vneg wbl vdd vdd vneg 0 gain_cell
xone vneg wbl vdd vdd vneg 0 gain_cell
xread vneg wbl 0 vdd vneg 0 gain_cell

* SN bias through 1 Tohm, far above the SN reactance at 1 MHz
vbzero bzero 0 0
vbone bone 0 1.6
rzero bzero xzero.sn 1e12
rone bone xone.sn 1e12
rread bone xread.sn 1e12
izero 0 xzero.sn dc 0 ac 1
ione 0 xone.sn dc 0 ac 1
iread 0 xread.sn dc 0 ac 1

.control
set num_threads=1
ac lin 1 1e6 1e6
.endc

.include $ROOT/bench/measure/cell_capacitance.spice
.end
