retention: a 1 and a 0 in row 5 of the slice, WBL opposite, 1 ms clock-stopped holds with 20 reads spread across each
* KLU: 84 s against 100 s with Sparse for the first 200 us at tt. It stalled on the slice only
* while the VLOW wells conducted forward in the ramp
.option klu
* gmin and abstol at 1e-16, since the kit's default gmin leaks picoamperes from SN
.option gmin=1e-16 abstol=1e-16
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

.control
* SEPARATION
* Margin of RBL from the reference at the strobe, toward the right value, for each stored
* value. The k-th SAE pulse is the k-th read: the function bench checks one pulse a read and
* none elsewhere, and a missing pulse fails the measure here. Times in the millisecond range
* lose their nanoseconds when a control variable is expanded, so nothing here is found by
* time.
let first_edge = read_edges[0]
meas tran level find v(vdd) at=$&first_edge
let half = level / 2
let separation_one = 10
let separation_zero = 10
let index = 0
while index lt length(read_edges)
  let pulse = index + 1
  meas tran reference find v(xmacro.xcolumn0.xslice.ref) when v(xmacro.sae)=$&half rise=$&pulse
  meas tran bitline find v(xmacro.xcolumn0.xslice.rbl) when v(xmacro.sae)=$&half rise=$&pulse
  if read_expect0[index] eq 1
    let margin = reference - bitline
    if margin lt separation_one
      let separation_one = margin
    end
  else
    let margin = bitline - reference
    if margin lt separation_zero
      let separation_zero = margin
    end
  end
  let index = index + 1
end
let separation = separation_one
if separation_zero lt separation
  let separation = separation_zero
end

* STORAGE NODE
* C_SN at 1.6 V from the gain_cell characterisation; gmin current beside each droop
let c_sn = 20.5e-15
let gmin = 1e-16
* Each value's hold is 21 clock stops: the one after the idle that loads WBL, then one after
* each of the twenty reads
let first = hold_starts[0]
let last = hold_ends[20]
meas tran start_one find v(xmacro.xcolumn0.xslice.xcell5_sn) at=$&first
meas tran end_one find v(xmacro.xcolumn0.xslice.xcell5_sn) at=$&last
let first = hold_starts[21]
let last = hold_ends[41]
meas tran start_zero find v(xmacro.xcolumn0.xslice.xcell5_sn) at=$&first
meas tran end_zero find v(xmacro.xcolumn0.xslice.xcell5_sn) at=$&last
let hold = hold_ends[20] - hold_starts[0]
let droop_one_mv = (start_one - end_one) * 1e3
let rise_zero_mv = (end_zero - start_zero) * 1e3
let current_one_fa = c_sn * (start_one - end_one) / hold * 1e15
let gmin_one_fa = gmin * start_one * 1e15
let separation_mv = separation * 1e3
let separation_one_mv = separation_one * 1e3
let separation_zero_mv = separation_zero * 1e3
echo "errors = $&dout_errors"
echo "wwl_errors = $&wwl_errors"
echo "separation_one_mv = $&separation_one_mv"
echo "separation_zero_mv = $&separation_zero_mv"
echo "separation_mv = $&separation_mv"
echo "sn_one_start_v = $&start_one"
echo "sn_droop_one_mv = $&droop_one_mv"
echo "sn_rise_zero_mv = $&rise_zero_mv"
echo "droop_current_one_fa = $&current_one_fa"
echo "gmin_current_one_fa = $&gmin_one_fa"
if current_one_fa lt 10 * gmin_one_fa
  echo "droop of the 1 is within ten times the gmin current: not a measurement"
end
.endc
.end
