.control
* SUPPLY
* Peak VDD after the ramp, and its largest change between PRE_b release and SAE in a read
let first = cycle_edges[0] - 5e-9
meas tran vdd_peak max v(vdd) from=$&first to=$&t_stop
let vdd_step = 0
let index = 0
while index lt length(read_edges)
  let edge = read_edges[index]
  let window = edge + 5e-9
  let half = vdd_peak / 2
  meas tran t_release when v(xmacro.pre_b)=$&half rise=1 from=$&edge to=$&window
  meas tran t_sense when v(xmacro.sae)=$&half rise=1 from=$&edge to=$&window
  meas tran high max v(vdd) from=$&t_release to=$&t_sense
  meas tran low min v(vdd) from=$&t_release to=$&t_sense
  if high - low gt vdd_step
    let vdd_step = high - low
  end
  let index = index + 1
end

* VDDH DIP AND VNEG BUMP
* VDDH falls below its value at each write edge while the selected WWL rises and is high,
* until the clock falls. VNEG rises above its value at the edge over the write cycle, and the
* settling time runs from the clock's fall, as WWL falls onto VLOW, until VNEG stays within
* 3 mV. VNEG counts normal-mode writes only: in test mode WWL falls onto ground.
let entry = tm_changes[0]
let leave = tm_changes[1]
* Allowance: a tenth of the hold bias, VNEG at the first write
let first_write = write_edges[0]
meas tran hold_bias find v(vneg) at=$&first_write
let vneg_allowance = abs(hold_bias) / 10
let times = time
let vddh_dip = 0
let vneg_bump = 0
set vneg_worst = "none"
let vneg_settle = 0
let vlow_bump = 0
let index = 0
while index lt length(write_edges)
  let edge = write_edges[index]
  let fall = edge + 5e-9
  let next = edge + 10e-9
  meas tran before find v(vddh) at=$&edge
  meas tran low min v(vddh) from=$&edge to=$&fall
  if before - low gt vddh_dip
    let vddh_dip = before - low
  end
  if edge lt entry or edge gt leave
    meas tran before find v(vneg) at=$&edge
    meas tran high max v(vneg) from=$&edge to=$&next
    if high - before gt vneg_bump
      let vneg_bump = high - before
      set vneg_worst = "write at $&edge"
    end
    let window = (times ge fall) * (times lt next)
    let away = abs(v(vneg) - before) gt 3e-3
    let last = vecmax(times * window * away)
    if last - fall gt vneg_settle
      let vneg_settle = last - fall
    end
    meas tran before find v(xmacro.xperiphery.vlow) at=$&edge
    meas tran high max v(xmacro.xperiphery.vlow) from=$&edge to=$&next
    if high - before gt vlow_bump
      let vlow_bump = high - before
    end
  end
  let index = index + 1
end

* VREF AT THE END OF SAMPLING
* Each column's reference as PRE_b passes half VDD in a read and its sampling switch opens,
* and the VREF net itself, against the host's own level: VDD at the pin less the reference step,
* at that instant. The column's own switch injection is the reference's step from the VREF
* net, less its twin's step on RBL from VDD.
let vref_step = reference_step
let vref_error = 0
let vref_net_error = 0
let injection_mismatch = 0
set vref_worst = "none"
set vref_net_worst = "none"
let index = 0
while index lt length(read_edges)
  let edge = read_edges[index]
  let window = edge + 5e-9
  let half = vdd_peak / 2
  meas tran t_open when v(xmacro.pre_b)=$&half rise=1 from=$&edge to=$&window
  meas tran vref_open find v(vref) at=$&t_open
  meas tran vdd_open find v(vdd) at=$&t_open
  let host_level = vdd_open - vref_step
  if abs(vref_open - host_level) gt vref_net_error
    let vref_net_error = abs(vref_open - host_level)
    set vref_net_worst = "read at $&edge"
  end
  foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran reference find v(xmacro.xcolumn{$column}.xslice.ref) at=$&t_open
    meas tran bitline find v(xmacro.xcolumn{$column}.xslice.rbl) at=$&t_open
    if abs(reference - host_level) gt vref_error
      let vref_error = abs(reference - host_level)
      set vref_worst = "column $column, read at $&edge"
    end
    let mismatch = abs(reference - vref_open - bitline + vdd_open)
    if mismatch gt injection_mismatch
      let injection_mismatch = mismatch
    end
  end
  let index = index + 1
end

* ARRAY
* Over every cell from its row's first write: the least storage node, which a stored 0 sets,
* and MR's largest gate-to-drain voltage against its column's RBL
let sn_least = 10
set sn_least_cell = "none"
let mr_gate_drain = 0
set mr_gate_drain_cell = "none"
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let start = t_stop
  let index = 0
  while index lt length(write_edges)
    * In parentheses, since ngspice reads an included line's " $row" as the start of a comment
    if write_rows[index] eq ($row) and write_edges[index] lt start
      let start = write_edges[index]
    end
    let index = index + 1
  end
  if start lt t_stop
    foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      meas tran low min v(xmacro.xcolumn{$column}.xslice.xcell{$row}_sn) from=$&start to=$&t_stop
      if low lt sn_least
        let sn_least = low
        set sn_least_cell = "column $column row $row"
      end
      let stress = abs(v(xmacro.xcolumn{$column}.xslice.rbl) - v(xmacro.xcolumn{$column}.xslice.xcell{$row}_sn))
      meas tran high max stress from=$&start to=$&t_stop
      if high gt mr_gate_drain
        let mr_gate_drain = high
        set mr_gate_drain_cell = "column $column row $row"
      end
    end
  end
end

* VNEG AND VDDH CURRENTS
* Normal-mode averages over the accesses before test mode, and the charge of each test-mode
* change over the two idle cycles that follow it. VNEG current is counted out of the pin.
meas tran ivneg avg i(vsupply_vneg) from=$&first to=$&entry
meas tran ivddh avg i(vsupply_vddh) from=$&first to=$&entry
let settle = entry + 20e-9
meas tran qvneg_entry integ i(vsupply_vneg) from=$&entry to=$&settle
meas tran qvddh_entry integ i(vsupply_vddh) from=$&entry to=$&settle
let settle = leave + 20e-9
meas tran qvneg_exit integ i(vsupply_vneg) from=$&leave to=$&settle
meas tran qvddh_exit integ i(vsupply_vddh) from=$&leave to=$&settle

let vdd_step_mv = vdd_step * 1e3
let vddh_dip_mv = vddh_dip * 1e3
let vneg_bump_mv = vneg_bump * 1e3
let vneg_allowance_mv = vneg_allowance * 1e3
let vneg_settle_ns = vneg_settle * 1e9
let vlow_bump_mv = vlow_bump * 1e3
let vref_error_mv = vref_error * 1e3
let vref_net_error_mv = vref_net_error * 1e3
let injection_mismatch_mv = injection_mismatch * 1e3
let vneg_current_ua = ivneg * 1e6
let vddh_current_ua = -ivddh * 1e6
let vneg_entry_pc = qvneg_entry * 1e12
let vddh_entry_pc = -qvddh_entry * 1e12
let vneg_exit_pc = qvneg_exit * 1e12
let vddh_exit_pc = -qvddh_exit * 1e12
echo "sn_least_cell: $sn_least_cell"
echo "sn_least_v = $&sn_least"
echo "mr_gate_drain_cell: $mr_gate_drain_cell"
echo "mr_gate_drain_v = $&mr_gate_drain"
echo "vdd_peak_v = $&vdd_peak"
echo "vdd_step_mv = $&vdd_step_mv"
echo "vddh_dip_mv = $&vddh_dip_mv"
echo "vneg_worst: $vneg_worst"
echo "vneg_bump_mv = $&vneg_bump_mv"
echo "vneg_allowance_mv = $&vneg_allowance_mv"
echo "vneg_settle_ns = $&vneg_settle_ns"
echo "vlow_bump_mv = $&vlow_bump_mv"
echo "vref_worst: $vref_worst"
echo "vref_error_mv = $&vref_error_mv"
echo "vref_net_worst: $vref_net_worst"
echo "vref_net_error_mv = $&vref_net_error_mv"
echo "injection_mismatch_mv = $&injection_mismatch_mv"
echo "vneg_current_ua = $&vneg_current_ua"
echo "vddh_current_ua = $&vddh_current_ua"
echo "vneg_entry_pc = $&vneg_entry_pc"
echo "vddh_entry_pc = $&vddh_entry_pc"
echo "vneg_exit_pc = $&vneg_exit_pc"
echo "vddh_exit_pc = $&vddh_exit_pc"
.endc
