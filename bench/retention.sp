retention: a 1 and a 0 in row 5 of the slice, WBL opposite, 1 ms clock-stopped holds with 20 reads spread across each
* KLU: 84 s against 100 s with Sparse for the first 200 us at tt. It stalled on the slice only
* while the VLOW wells conducted forward in the ramp
.option klu
* gmin and abstol at 1e-16, since the kit's default gmin leaks picoamperes from SN
.option gmin=1e-16 abstol=1e-16
.include $ROOT/bench/reference.spice
.include $ROOT/bench/harness.spice
.include $ROOT/spice/periphery.spice
.include $ROOT/spice/column.spice
.include $ROOT/bench/slice.spice
.include $ROOT/build/vectors/retention.spice
* The extracted slice is flat: cell 5's storage node is xcell5_sn
.save v(vdd) v(vneg) v(xmacro.xperiphery.vlow) v(dout0) v(xmacro.sae) v(xmacro.xcolumn0.xslice.rbl) v(xmacro.xcolumn0.xslice.ref)
+ v(xmacro.xcolumn0.xslice.xcell5_sn)
+ v(xmacro.wwl0) v(xmacro.wwl1) v(xmacro.wwl2) v(xmacro.wwl3) v(xmacro.wwl4) v(xmacro.wwl5)
+ v(xmacro.wwl6) v(xmacro.wwl7) v(xmacro.wwl8) v(xmacro.wwl9) v(xmacro.wwl10) v(xmacro.wwl11)
+ v(xmacro.wwl12) v(xmacro.wwl13) v(xmacro.wwl14) v(xmacro.wwl15)

.control
* Steps of up to 10 us in a hold, where SN moves by millivolts over the whole millisecond
tran 1u $&t_stop 0 10u
.endc

.include $ROOT/build/vectors/retention.checks.spice

.include $ROOT/bench/measure/retention.spice

.control
echo "errors = $&dout_errors"
echo "wwl_errors = $&wwl_errors"
.endc
.end
