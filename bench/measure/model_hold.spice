.control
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
