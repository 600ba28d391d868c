model hold: 1 ms holds of a 1 and a 0 in the drawn slice, each WBL level, gate at VNEG and at ground
* $-names are filled in by scripts/model.tcl, ngspice expands no variables
.include $HEADER
.include $NETLIST
* gmin and abstol far below the femtoampere leakage of SN. Sparse stalled at the first
* write with abstol below 1e-18
.option gmin=1e-19 abstol=1e-18

* SUPPLIES
* The slice idles as in a hold: precharge and clamps on, sense amplifier off, RWL at VDD
vdd vdd 0 {vdd}
vneg vneg 0 {vneg}
vref vref 0 {vdd-0.2}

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

* LEVELS
* Start of each hold and the change over it, by row, hold A then hold B. The change is taken
* in ngspice, since the echo keeps six digits of a level.
foreach row 5 6 9 10
  meas tran start_a find v(xslice.xcell{$row}_sn) at=50n
  meas tran end_a find v(xslice.xcell{$row}_sn) at=1.00005m
  meas tran start_b find v(xslice.xcell{$row}_sn) at=1.00014m
  meas tran end_b find v(xslice.xcell{$row}_sn) at=2.00014m
  let change_a = (end_a - start_a) * 1e3
  let change_b = (end_b - start_b) * 1e3
  echo "row{$row}_a_start_v = $&start_a"
  echo "row{$row}_a_change_mv = $&change_a"
  echo "row{$row}_b_start_v = $&start_b"
  echo "row{$row}_b_change_mv = $&change_b"
end

* TRACES
* A 1 with WBL low (row 5, hold A) and a 0 with WBL high (row 6, hold B), every 50 us
let step = 0
while step le 20
  let offset = step * 50e-6
  let at_a = 50e-9 + offset
  let at_b = 1.00014e-3 + offset
  meas tran one find v(xslice.xcell5_sn) at=$&at_a
  meas tran zero find v(xslice.xcell6_sn) at=$&at_b
  let offset_ms = offset * 1e3
  echo "trace $&offset_ms $&one $&zero"
  let step = step + 1
end
.endc
.end
