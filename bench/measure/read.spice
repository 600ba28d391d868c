* STROBE
.control
* The first read holds a 1, the second a 0
let first_edge = read_edges[0]
meas tran level find v(vdd) at=$&first_edge
let half = level / 2
meas tran sae_one when v(xmacro.sae)=$&half rise=1
meas tran reference_one find v(xmacro.xcolumn0.xslice.ref) when v(xmacro.sae)=$&half rise=1
meas tran bitline_one find v(xmacro.xcolumn0.xslice.rbl) when v(xmacro.sae)=$&half rise=1
meas tran sae_zero when v(xmacro.sae)=$&half rise=2
meas tran reference_zero find v(xmacro.xcolumn0.xslice.ref) when v(xmacro.sae)=$&half rise=2
meas tran bitline_zero find v(xmacro.xcolumn0.xslice.rbl) when v(xmacro.sae)=$&half rise=2
let separation_one_mv = (reference_one - bitline_one) * 1e3
let separation_zero_mv = (bitline_zero - reference_zero) * 1e3
let sae_one_ns = (sae_one - read_edges[0]) * 1e9
let sae_zero_ns = (sae_zero - read_edges[1]) * 1e9
echo "separation_one_mv = $&separation_one_mv"
echo "separation_zero_mv = $&separation_zero_mv"
echo "sae_one_ns = $&sae_one_ns"
echo "sae_zero_ns = $&sae_zero_ns"
.endc
