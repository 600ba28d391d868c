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
let reads_one = 0
let reads_zero = 0
let index = 0
while index lt length(read_edges)
  let pulse = index + 1
  meas tran reference find v(xmacro.xcolumn0.xslice.ref) when v(xmacro.sae)=$&half rise=$&pulse
  meas tran bitline find v(xmacro.xcolumn0.xslice.rbl) when v(xmacro.sae)=$&half rise=$&pulse
  if read_expect0[index] eq 1
    let margin = reference - bitline
    let reads_one = reads_one + 1
    if margin lt separation_one
      let separation_one = margin
    end
  else
    let margin = bitline - reference
    let reads_zero = reads_zero + 1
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
* Print a separation only where both values were read: an unread one keeps its 10 V start
if reads_one gt 0 and reads_zero gt 0
  echo "separation_one_mv = $&separation_one_mv"
  echo "separation_zero_mv = $&separation_zero_mv"
  echo "separation_mv = $&separation_mv"
else
  echo "separation: $&reads_one reads of a 1 and $&reads_zero of a 0, no separation printed"
end
echo "sn_one_start_v = $&start_one"
echo "sn_droop_one_mv = $&droop_one_mv"
echo "sn_rise_zero_mv = $&rise_zero_mv"
echo "droop_current_one_fa = $&current_one_fa"
echo "gmin_current_one_fa = $&gmin_one_fa"
if current_one_fa lt 10 * gmin_one_fa
  echo "droop of the 1 is within ten times the gmin current: not a measurement"
end
.endc
