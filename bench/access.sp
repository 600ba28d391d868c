access: read access from CLK at the pin to the slowest DOUT bit, both data values
* KLU, which factors the whole macro four times faster than Sparse: 63 s against 90 s for the first 120 ns
.option klu
.include $ROOT/bench/reference.spice
.include $ROOT/bench/harness.spice
.include $ROOT/spice/periphery.spice
.include $ROOT/spice/column.spice
.include $ROOT/spice/phegainram.spice
.include $ROOT/bench/macro.spice
.include $ROOT/build/vectors/access.spice
.save v(clk) v(vdd) v(vneg) v(xmacro.xperiphery.vlow) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+ v(xmacro.wwl0) v(xmacro.wwl1) v(xmacro.wwl2) v(xmacro.wwl3) v(xmacro.wwl4) v(xmacro.wwl5)
+ v(xmacro.wwl6) v(xmacro.wwl7) v(xmacro.wwl8) v(xmacro.wwl9) v(xmacro.wwl10) v(xmacro.wwl11)
+ v(xmacro.wwl12) v(xmacro.wwl13) v(xmacro.wwl14) v(xmacro.wwl15)

.control
tran 0.5n $&t_stop
.endc

.include $ROOT/build/vectors/access.checks.spice

.include $ROOT/bench/measure/access.spice

.control
echo "errors = $&dout_errors"
.endc
.end
