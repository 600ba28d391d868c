testmode: droop rate of a stored 1 in the slice with TM low and TM high through the real vlow_switch
* KLU, as for retention: it stalled on the slice only while the VLOW wells conducted forward
.option klu
* gmin and abstol at 1e-18, since a stored 1 leaks only femtoamperes at 27 C
.option gmin=1e-18 abstol=1e-18
.include $ROOT/bench/reference.spice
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

.include $ROOT/bench/measure/testmode.spice

.control
echo "errors = $&wwl_errors"
.endc
.end
