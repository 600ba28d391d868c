model capacitance: small-signal capacitance of a storage node in the drawn slice
* $-names are filled in by scripts/model.tcl, ngspice expands no variables
.include $HEADER
.include $NETLIST
.include $ROOT/bench/reference.spice
.option gmin=1e-19 abstol=1e-18 klu

* SUPPLIES
* The slice idles as in a hold: precharge and clamps on, sense amplifier off, WBL at 0 V
vdd vdd 0 {vdd}
vneg vneg 0 {vneg}
vref vref 0 {vdd-reference_step}
vdata data_b 0 {vdd}
xslice vneg vneg vneg vneg vneg vneg vneg vneg vneg vneg vneg vneg vneg vneg vneg vneg
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 data_b vref one_b zero_b vdd vneg 0 column_slice

* Cell 5's SN biased through 1 Tohm, far above its reactance at 1 MHz
vbias bias 0 0
rbias bias xslice.xcell5_sn 1e12
iprobe 0 xslice.xcell5_sn dc 0 ac 1

.include $ROOT/bench/measure/model_capacitance.spice
.end
