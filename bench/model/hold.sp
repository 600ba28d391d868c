model hold: 1 ms holds of a 1 and a 0 in the drawn slice, each WBL level, gate at VNEG and at ground
* $-names are filled in by scripts/model.tcl, ngspice expands no variables
.include $HEADER
.include $NETLIST
.include $ROOT/bench/reference.spice
* gmin and abstol far below the femtoampere leakage of SN. Sparse stalled at the first
* write with abstol below 1e-18
.option gmin=1e-19 abstol=1e-18

* SUPPLIES
* The slice idles as in a hold: precharge and clamps on, sense amplifier off, RWL at VDD
vdd vdd 0 {vdd}
vneg vneg 0 {vneg}
vref vref 0 {vdd-reference_step}

* WRITES AND HOLDS
* Rows 5 and 9 take a 1, rows 6 and 10 a 0, through 0.3 ns WWL edges to VDDH. Rows 9 and 10
* then hold their gate at ground, as test mode does. Hold A runs with WBL at 0 V from 50 ns,
* hold B with WBL at VDD from 1.00014 ms, each for 1 ms. The 0s are rewritten first for hold B,
* while WBL is still low.
vdata data_b 0 pwl(0 0 25n 0 25.1n {vdd} 1.000115m {vdd} 1.0001151m 0)
vwwl5 wwl5 0 pwl(0 {vneg} 10n {vneg} 10.3n {vddh} 20n {vddh} 20.3n {vneg}
+ 1.00012m {vneg} 1.0001203m {vddh} 1.00013m {vddh} 1.0001303m {vneg})
vwwl6 wwl6 0 pwl(0 {vneg} 30n {vneg} 30.3n {vddh} 40n {vddh} 40.3n {vneg}
+ 1.0001m {vneg} 1.0001003m {vddh} 1.00011m {vddh} 1.0001103m {vneg})
vwwl9 wwl9 0 pwl(0 {vneg} 10n {vneg} 10.3n {vddh} 20n {vddh} 20.3n 0
+ 1.00012m 0 1.0001203m {vddh} 1.00013m {vddh} 1.0001303m 0)
vwwl10 wwl10 0 pwl(0 {vneg} 30n {vneg} 30.3n {vddh} 40n {vddh} 40.3n 0
+ 1.0001m 0 1.0001003m {vddh} 1.00011m {vddh} 1.0001103m 0)
xslice vneg vneg vneg vneg vneg wwl5 wwl6 vneg vneg wwl9 wwl10 vneg vneg vneg vneg vneg
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 data_b vref one_b zero_b vdd vneg 0 column_slice
.save v(xslice.xcell5_sn) v(xslice.xcell6_sn) v(xslice.xcell9_sn) v(xslice.xcell10_sn)

.control
* Steps of up to 10 us in a hold, where SN moves by millivolts over the whole millisecond
tran 1n 2.0002m 0 10u
echo "gmin_s = 1e-19"

.endc

.include $ROOT/bench/measure/model_hold.spice
.end
