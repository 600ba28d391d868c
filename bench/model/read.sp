model read: sense threshold, written levels and access time, periphery and drawn slice
* $-names are filled in by scripts/model.tcl, ngspice expands no variables
.include $HEADER
.include $NETLIST
* KLU, as for retention: 52 s against 89 s with Sparse at tt
.option klu
.include $ROOT/bench/reference.spice
.include $ROOT/bench/harness.spice
.include $ROOT/spice/periphery.spice
.include $ROOT/spice/column.spice
.include $ROOT/bench/slice.spice
.include $ROOT/build/vectors/model_read.spice

* LEVELS
* Storage nodes of the rows read for the threshold, from the model bench
$LEVELS

.save v(clk) v(vdd) v(vneg) v(xmacro.xperiphery.vlow) v(dout0) v(xmacro.sae) v(xmacro.xcolumn0.xslice.rbl) v(xmacro.xcolumn0.xslice.ref)
+ v(xmacro.xcolumn0.xslice.xcell0_sn) v(xmacro.xcolumn0.xslice.xcell1_sn) v(xmacro.xcolumn0.xslice.xcell2_sn)
+ v(xmacro.xcolumn0.xslice.xcell3_sn) v(xmacro.xcolumn0.xslice.xcell4_sn) v(xmacro.xcolumn0.xslice.xcell5_sn)
+ v(xmacro.xcolumn0.xslice.xcell6_sn) v(xmacro.xcolumn0.xslice.xcell7_sn) v(xmacro.xcolumn0.xslice.xcell8_sn)
+ v(xmacro.xcolumn0.xslice.xcell9_sn) v(xmacro.xcolumn0.xslice.xcell10_sn) v(xmacro.xcolumn0.xslice.xcell11_sn)
+ v(xmacro.xcolumn0.xslice.xcell12_sn) v(xmacro.xcolumn0.xslice.xcell13_sn) v(xmacro.xcolumn0.xslice.xcell14_sn)
+ v(xmacro.xcolumn0.xslice.xcell15_sn)
+ v(xmacro.wwl0) v(xmacro.wwl1) v(xmacro.wwl2) v(xmacro.wwl3) v(xmacro.wwl4) v(xmacro.wwl5)
+ v(xmacro.wwl6) v(xmacro.wwl7) v(xmacro.wwl8) v(xmacro.wwl9) v(xmacro.wwl10) v(xmacro.wwl11)
+ v(xmacro.wwl12) v(xmacro.wwl13) v(xmacro.wwl14) v(xmacro.wwl15)

.control
tran 0.1n $&t_stop
.endc

.include $ROOT/build/vectors/model_read.checks.spice

.include $ROOT/bench/measure/model_read.spice
.end
