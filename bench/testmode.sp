testmode: droop rate of a stored 1 in the slice with TM low and TM high through the real vlow_switch
* KLU, as for retention: it stalled on the slice only while the VLOW wells conducted forward
.option klu
* gmin and abstol at 1e-18, since a stored 1 leaks only femtoamperes at 27 C
.option gmin=1e-18 abstol=1e-18
.include $ROOT/bench/harness.spice
.include $ROOT/spice/periphery.spice
.include $ROOT/spice/column.spice
.include $ROOT/bench/slice.spice
.include $ROOT/build/vectors/testmode.spice
* The extracted slice is flat: cell 5's storage node is xcell5_sn
.save v(vdd) v(vneg) v(dout0) v(xmacro.xperiphery.vlow) v(xmacro.xcolumn0.xslice.xcell5_sn)
+ v(xmacro.wwl0) v(xmacro.wwl1) v(xmacro.wwl2) v(xmacro.wwl3) v(xmacro.wwl4) v(xmacro.wwl5)
+ v(xmacro.wwl6) v(xmacro.wwl7) v(xmacro.wwl8) v(xmacro.wwl9) v(xmacro.wwl10) v(xmacro.wwl11)
+ v(xmacro.wwl12) v(xmacro.wwl13) v(xmacro.wwl14) v(xmacro.wwl15)

.control
* Steps of up to 10 us in a hold, where SN moves by millivolts over the whole millisecond
tran 1u $&t_stop 0 10u
.endc

.include $ROOT/build/vectors/testmode.checks.spice

.control
* Rates over the settled part of each hold, in mV/ms
let gmin = 1e-18
let c_sn = 20.5e-15
let first = hold_starts[0] + 50e-6
let last = hold_ends[0] - 10e-6
meas tran start_normal find v(xmacro.xcolumn0.xslice.xcell5_sn) at=$&first
meas tran end_normal find v(xmacro.xcolumn0.xslice.xcell5_sn) at=$&last
let rate_normal = (start_normal - end_normal) / (last - first) * 1e-3 * 1e3
let first = hold_starts[1] + 20e-6
let last = hold_ends[1] - 10e-6
meas tran start_test find v(xmacro.xcolumn0.xslice.xcell5_sn) at=$&first
meas tran end_test find v(xmacro.xcolumn0.xslice.xcell5_sn) at=$&last
meas tran vlow_test avg v(xmacro.xperiphery.vlow) from=$&first to=$&last
let rate_test = (start_test - end_test) / (last - first) * 1e-3 * 1e3
let gmin_rate = gmin * start_normal / c_sn
echo "errors = $&wwl_errors"
echo "vlow_test_v = $&vlow_test"
echo "rate_normal_mv_per_ms = $&rate_normal"
echo "rate_test_mv_per_ms = $&rate_test"
echo "gmin_rate_mv_per_ms = $&gmin_rate"
* Divide only where the normal rate stands clear of gmin: at ss and 0 C it can be zero
if rate_normal gt 10 * gmin_rate
  let droop_ratio = rate_test / rate_normal
  echo "droop_ratio = $&droop_ratio"
else
  echo "normal-mode droop is within ten times the gmin rate: no ratio"
end
.endc
.end
