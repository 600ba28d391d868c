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
