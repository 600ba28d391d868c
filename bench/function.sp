function: supply ramp, lone 1 and lone 0, a 0 read after its write, test mode entered and left
.include $ROOT/bench/harness.spice
.include $ROOT/spice/column.spice
.include $ROOT/spice/phegainram.spice
.include $ROOT/build/vectors/function.spice
.save all @m.xmacro.xvlow.xmvneg.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xmacro.xvlow.xmvss.msky130_fd_pr__nfet_g5v0d10v5[id]

.control
tran 0.5n $&t_stop
.endc

.include $ROOT/build/vectors/function.checks.spice
.include $ROOT/build/soa/phegainram.spice

.control
* VLOW SWITCH OVERLAP
* The smaller of the two switch currents is the only path from VSS into VNEG
let current_vneg = abs(@m.xmacro.xvlow.xmvneg.msky130_fd_pr__nfet_g5v0d10v5[id])
let current_vss = abs(@m.xmacro.xvlow.xmvss.msky130_fd_pr__nfet_g5v0d10v5[id])
let current_min = (current_vneg + current_vss - abs(current_vneg - current_vss)) / 2
let overlap = current_min gt 1e-6
let overlap_steps = mean(overlap) * length(overlap)
let overlap_peak_ua = vecmax(current_min) * 1e6

* SUPPLY
let first = read_edges[0] - 10e-9
meas tran vdd_peak max v(vdd) from=$&first to=$&t_stop
meas tran ivneg avg i(vsupply_vneg) from=$&first to=$&t_stop
meas tran ivddh avg i(vsupply_vddh) from=$&first to=$&t_stop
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

let errors = dout_errors + wwl_errors + overlap_steps
let vdd_step_mv = vdd_step * 1e3
let vneg_current_ua = ivneg * 1e6
let vddh_current_ua = -ivddh * 1e6
echo "dout_errors = $&dout_errors"
echo "wwl_errors = $&wwl_errors"
echo "overlap_steps = $&overlap_steps"
echo "overlap_peak_ua = $&overlap_peak_ua"
echo "errors = $&errors"
echo "soa_worst: $soa_worst"
echo "soa_margin_v = $&soa_margin"
echo "vdd_peak_v = $&vdd_peak"
echo "vdd_step_mv = $&vdd_step_mv"
echo "vneg_current_ua = $&vneg_current_ua"
echo "vddh_current_ua = $&vddh_current_ua"
.endc
.end
