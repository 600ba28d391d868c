model read: sense threshold, written levels and access time, periphery and drawn slice
* $-names are filled in by scripts/model.tcl, ngspice expands no variables
.include $HEADER
.include $NETLIST
* KLU, as for retention: 52 s against 89 s with Sparse at tt
.option klu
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

.control
* READS
* For each read, SN at its clock edge and the margin of RBL below the reference at the k-th
* SAE pulse, which is the k-th read's strobe
meas tran level find v(vdd) at=$&t_stop
let half = level / 2
let index = 0
while index lt length(read_edges)
  let pulse = index + 1
  let edge = read_edges[index]
  let row = read_rows[index]
  set name = "$&row"
  meas tran node find v(xmacro.xcolumn0.xslice.xcell{$name}_sn) at=$&edge
  meas tran reference find v(xmacro.xcolumn0.xslice.ref) when v(xmacro.sae)=$&half rise=$&pulse
  meas tran bitline find v(xmacro.xcolumn0.xslice.rbl) when v(xmacro.sae)=$&half rise=$&pulse
  let after = edge + 9e-9
  meas tran data find v(dout0) at=$&after
  let margin = reference - bitline
  echo "read $&row $&node $&margin $&data"
  let index = index + 1
end

* ACCESS
* Clock at the pin to DOUT at half VDD: a fall in the second last read, a rise in the last
let last = length(read_edges) - 1
let edge = read_edges[last - 1]
let window = edge + 8e-9
meas tran clock_fall when v(clk)=$&half rise=1 from=$&edge to=$&window
meas tran data_fall when v(dout0)=$&half fall=1 from=$&clock_fall to=$&window
let edge = read_edges[last]
let window = edge + 8e-9
meas tran clock_rise when v(clk)=$&half rise=1 from=$&edge to=$&window
meas tran data_rise when v(dout0)=$&half rise=1 from=$&clock_rise to=$&window
let access_fall_ns = (data_fall - clock_fall) * 1e9
let access_rise_ns = (data_rise - clock_rise) * 1e9
echo "access_fall_ns = $&access_fall_ns"
echo "access_rise_ns = $&access_rise_ns"
.endc
.end
