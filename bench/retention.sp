retention: a 1 and a 0 in row 5, WBL opposite, 1 ms clock-stopped holds with 20 reads each
* gmin and abstol at 1e-16, since the kit's default gmin leaks picoamperes from SN
.option gmin=1e-16 abstol=1e-16
.include $ROOT/bench/harness.spice
.include $ROOT/spice/column.spice
.include $ROOT/spice/phegainram.spice
.include $ROOT/build/vectors/retention.spice
.save v(vdd) v(vneg) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+ v(xmacro.wwl0) v(xmacro.wwl1) v(xmacro.wwl2) v(xmacro.wwl3) v(xmacro.wwl4) v(xmacro.wwl5)
+ v(xmacro.wwl6) v(xmacro.wwl7) v(xmacro.wwl8) v(xmacro.wwl9) v(xmacro.wwl10) v(xmacro.wwl11)
+ v(xmacro.wwl12) v(xmacro.wwl13) v(xmacro.wwl14) v(xmacro.wwl15)
+ v(xmacro.sae)
+ v(xmacro.xcolumn0.rbl) v(xmacro.xcolumn0.ref) v(xmacro.xcolumn1.rbl) v(xmacro.xcolumn1.ref) v(xmacro.xcolumn2.rbl) v(xmacro.xcolumn2.ref)
+ v(xmacro.xcolumn3.rbl) v(xmacro.xcolumn3.ref) v(xmacro.xcolumn4.rbl) v(xmacro.xcolumn4.ref) v(xmacro.xcolumn5.rbl) v(xmacro.xcolumn5.ref)
+ v(xmacro.xcolumn6.rbl) v(xmacro.xcolumn6.ref) v(xmacro.xcolumn7.rbl) v(xmacro.xcolumn7.ref) v(xmacro.xcolumn8.rbl) v(xmacro.xcolumn8.ref)
+ v(xmacro.xcolumn9.rbl) v(xmacro.xcolumn9.ref) v(xmacro.xcolumn10.rbl) v(xmacro.xcolumn10.ref) v(xmacro.xcolumn11.rbl) v(xmacro.xcolumn11.ref)
+ v(xmacro.xcolumn12.rbl) v(xmacro.xcolumn12.ref) v(xmacro.xcolumn13.rbl) v(xmacro.xcolumn13.ref) v(xmacro.xcolumn14.rbl) v(xmacro.xcolumn14.ref)
+ v(xmacro.xcolumn15.rbl) v(xmacro.xcolumn15.ref)
+ v(xmacro.xcolumn0.xcell5.sn) v(xmacro.xcolumn1.xcell5.sn) v(xmacro.xcolumn2.xcell5.sn) v(xmacro.xcolumn3.xcell5.sn)
+ v(xmacro.xcolumn4.xcell5.sn) v(xmacro.xcolumn5.xcell5.sn) v(xmacro.xcolumn6.xcell5.sn) v(xmacro.xcolumn7.xcell5.sn)
+ v(xmacro.xcolumn8.xcell5.sn) v(xmacro.xcolumn9.xcell5.sn) v(xmacro.xcolumn10.xcell5.sn) v(xmacro.xcolumn11.xcell5.sn)
+ v(xmacro.xcolumn12.xcell5.sn) v(xmacro.xcolumn13.xcell5.sn) v(xmacro.xcolumn14.xcell5.sn) v(xmacro.xcolumn15.xcell5.sn)

.control
tran 1u $&t_stop
.endc

.include $ROOT/build/vectors/retention.checks.spice

.control
* SEPARATION
* Least margin of RBL from the reference at the strobe, toward the right value, in every column
let separation = 10
let index = 0
while index lt length(read_edges)
  let edge = read_edges[index]
  let window = edge + 5e-9
  meas tran level find v(vdd) at=$&edge
  let half = level / 2
  meas tran t_sense when v(xmacro.sae)=$&half rise=1 from=$&edge to=$&window
  meas tran level find v(xmacro.xcolumn0.ref) at=$&t_sense
  meas tran bitline find v(xmacro.xcolumn0.rbl) at=$&t_sense
  let margin = (level - bitline) * (2 * read_expect0[index] - 1)
  if margin lt separation
    let separation = margin
  end
  meas tran level find v(xmacro.xcolumn1.ref) at=$&t_sense
  meas tran bitline find v(xmacro.xcolumn1.rbl) at=$&t_sense
  let margin = (level - bitline) * (2 * read_expect1[index] - 1)
  if margin lt separation
    let separation = margin
  end
  meas tran level find v(xmacro.xcolumn2.ref) at=$&t_sense
  meas tran bitline find v(xmacro.xcolumn2.rbl) at=$&t_sense
  let margin = (level - bitline) * (2 * read_expect2[index] - 1)
  if margin lt separation
    let separation = margin
  end
  meas tran level find v(xmacro.xcolumn3.ref) at=$&t_sense
  meas tran bitline find v(xmacro.xcolumn3.rbl) at=$&t_sense
  let margin = (level - bitline) * (2 * read_expect3[index] - 1)
  if margin lt separation
    let separation = margin
  end
  meas tran level find v(xmacro.xcolumn4.ref) at=$&t_sense
  meas tran bitline find v(xmacro.xcolumn4.rbl) at=$&t_sense
  let margin = (level - bitline) * (2 * read_expect4[index] - 1)
  if margin lt separation
    let separation = margin
  end
  meas tran level find v(xmacro.xcolumn5.ref) at=$&t_sense
  meas tran bitline find v(xmacro.xcolumn5.rbl) at=$&t_sense
  let margin = (level - bitline) * (2 * read_expect5[index] - 1)
  if margin lt separation
    let separation = margin
  end
  meas tran level find v(xmacro.xcolumn6.ref) at=$&t_sense
  meas tran bitline find v(xmacro.xcolumn6.rbl) at=$&t_sense
  let margin = (level - bitline) * (2 * read_expect6[index] - 1)
  if margin lt separation
    let separation = margin
  end
  meas tran level find v(xmacro.xcolumn7.ref) at=$&t_sense
  meas tran bitline find v(xmacro.xcolumn7.rbl) at=$&t_sense
  let margin = (level - bitline) * (2 * read_expect7[index] - 1)
  if margin lt separation
    let separation = margin
  end
  meas tran level find v(xmacro.xcolumn8.ref) at=$&t_sense
  meas tran bitline find v(xmacro.xcolumn8.rbl) at=$&t_sense
  let margin = (level - bitline) * (2 * read_expect8[index] - 1)
  if margin lt separation
    let separation = margin
  end
  meas tran level find v(xmacro.xcolumn9.ref) at=$&t_sense
  meas tran bitline find v(xmacro.xcolumn9.rbl) at=$&t_sense
  let margin = (level - bitline) * (2 * read_expect9[index] - 1)
  if margin lt separation
    let separation = margin
  end
  meas tran level find v(xmacro.xcolumn10.ref) at=$&t_sense
  meas tran bitline find v(xmacro.xcolumn10.rbl) at=$&t_sense
  let margin = (level - bitline) * (2 * read_expect10[index] - 1)
  if margin lt separation
    let separation = margin
  end
  meas tran level find v(xmacro.xcolumn11.ref) at=$&t_sense
  meas tran bitline find v(xmacro.xcolumn11.rbl) at=$&t_sense
  let margin = (level - bitline) * (2 * read_expect11[index] - 1)
  if margin lt separation
    let separation = margin
  end
  meas tran level find v(xmacro.xcolumn12.ref) at=$&t_sense
  meas tran bitline find v(xmacro.xcolumn12.rbl) at=$&t_sense
  let margin = (level - bitline) * (2 * read_expect12[index] - 1)
  if margin lt separation
    let separation = margin
  end
  meas tran level find v(xmacro.xcolumn13.ref) at=$&t_sense
  meas tran bitline find v(xmacro.xcolumn13.rbl) at=$&t_sense
  let margin = (level - bitline) * (2 * read_expect13[index] - 1)
  if margin lt separation
    let separation = margin
  end
  meas tran level find v(xmacro.xcolumn14.ref) at=$&t_sense
  meas tran bitline find v(xmacro.xcolumn14.rbl) at=$&t_sense
  let margin = (level - bitline) * (2 * read_expect14[index] - 1)
  if margin lt separation
    let separation = margin
  end
  meas tran level find v(xmacro.xcolumn15.ref) at=$&t_sense
  meas tran bitline find v(xmacro.xcolumn15.rbl) at=$&t_sense
  let margin = (level - bitline) * (2 * read_expect15[index] - 1)
  if margin lt separation
    let separation = margin
  end
  let index = index + 1
end
let separation_mv = separation * 1e3

* STORAGE NODE
* C_SN at 1.6 V from the gain_cell characterisation; gmin current beside each droop
let c_sn = 20.5e-15
let gmin = 1e-16
let first = hold_starts[0]
let last = hold_ends[19]
meas tran start_one find v(xmacro.xcolumn0.xcell5.sn) at=$&first
meas tran end_one find v(xmacro.xcolumn0.xcell5.sn) at=$&last
let first = hold_starts[20]
let last = hold_ends[39]
meas tran start_zero find v(xmacro.xcolumn0.xcell5.sn) at=$&first
meas tran end_zero find v(xmacro.xcolumn0.xcell5.sn) at=$&last
let hold = hold_ends[19] - hold_starts[0]
let droop_one_mv = (start_one - end_one) * 1e3
let rise_zero_mv = (end_zero - start_zero) * 1e3
let current_one_fa = c_sn * (start_one - end_one) / hold * 1e15
let gmin_one_fa = gmin * start_one * 1e15
echo "errors = $&dout_errors"
echo "wwl_errors = $&wwl_errors"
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
