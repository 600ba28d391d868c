function: supply ramp, lone 1 and lone 0, a 0 read after its write, test mode entered and left
* KLU, which factors the whole macro four times faster than Sparse: 63 s against 90 s for the first 120 ns
.option klu
.include $ROOT/bench/harness.spice
.include $ROOT/spice/periphery.spice
.include $ROOT/spice/column.spice
.include $ROOT/spice/phegainram.spice
.include $ROOT/bench/macro.spice
.include $ROOT/build/vectors/function.spice
.save all @m.xmacro.xperiphery.xvlow.xmvneg.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xmacro.xperiphery.xvlow.xmvss.msky130_fd_pr__nfet_g5v0d10v5[id]

.control
tran 0.5n $&t_stop
.endc

.include $ROOT/build/vectors/function.checks.spice
.include $ROOT/build/soa/phegainram.spice
.include $ROOT/bench/macro_checks.spice

.control
* WELL JUNCTIONS
* The p-wells on VNEG and VLOW are capacitors to the deep n-well in the netlist, so their
* forward bias is checked here and counts in the least margin. Both sides start at 0 V, so
* the margin is rounded to the 1 uV that ngspice resolves (vntol).
let well_vneg = floor(vecmin(v(vdd) - v(vneg)) * 1e6 + 0.5) / 1e6
let well_vlow = floor(vecmin(v(vdd) - v(xmacro.xperiphery.vlow)) * 1e6 + 0.5) / 1e6
let soa_margin_well = well_vneg
set soa_worst_well = "VNEG p-well to deep n-well"
if well_vlow lt well_vneg
  let soa_margin_well = well_vlow
  set soa_worst_well = "VLOW p-well to deep n-well"
end
if soa_margin_well lt soa_margin
  let soa_margin = soa_margin_well
  set soa_worst = "$soa_worst_well"
end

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

* VNEG AND VDDH CURRENTS
* Normal-mode averages over the accesses before test mode, and the charge of each test-mode
* change over the two idle cycles that follow it. VNEG current is counted out of the pin.
let entry = tm_changes[0]
let leave = tm_changes[1]
meas tran ivneg avg i(vsupply_vneg) from=$&first to=$&entry
meas tran ivddh avg i(vsupply_vddh) from=$&first to=$&entry
let settle = entry + 20e-9
meas tran qvneg_entry integ i(vsupply_vneg) from=$&entry to=$&settle
meas tran qvddh_entry integ i(vsupply_vddh) from=$&entry to=$&settle
let settle = leave + 20e-9
meas tran qvneg_exit integ i(vsupply_vneg) from=$&leave to=$&settle
meas tran qvddh_exit integ i(vsupply_vddh) from=$&leave to=$&settle

let errors = dout_errors + wwl_errors + overlap_steps + strobe_errors
let vdd_step_mv = vdd_step * 1e3
let vneg_current_ua = ivneg * 1e6
let vddh_current_ua = -ivddh * 1e6
let vneg_entry_pc = qvneg_entry * 1e12
let vddh_entry_pc = -qvddh_entry * 1e12
let vneg_exit_pc = qvneg_exit * 1e12
let vddh_exit_pc = -qvddh_exit * 1e12
echo "dout_errors = $&dout_errors"
echo "wwl_errors = $&wwl_errors"
echo "overlap_steps = $&overlap_steps"
echo "overlap_peak_ua = $&overlap_peak_ua"
echo "strobe_errors = $&strobe_errors"
echo "errors = $&errors"
echo "soa_worst: $soa_worst"
echo "soa_margin_v = $&soa_margin"
echo "soa_worst_thin_nmos: $soa_worst_thin_nmos"
echo "soa_margin_thin_nmos_v = $&soa_margin_thin_nmos"
echo "soa_worst_thin_pmos: $soa_worst_thin_pmos"
echo "soa_margin_thin_pmos_v = $&soa_margin_thin_pmos"
echo "soa_worst_thick_nmos: $soa_worst_thick_nmos"
echo "soa_margin_thick_nmos_v = $&soa_margin_thick_nmos"
echo "soa_worst_thick_pmos: $soa_worst_thick_pmos"
echo "soa_margin_thick_pmos_v = $&soa_margin_thick_pmos"
echo "soa_worst_well: $soa_worst_well"
echo "soa_margin_well_v = $&soa_margin_well"
echo "soa_worst_cell_nmos: $soa_worst_cell_nmos"
echo "soa_margin_cell_nmos_v = $&soa_margin_cell_nmos"
echo "soa_worst_cell_pmos: $soa_worst_cell_pmos"
echo "soa_margin_cell_pmos_v = $&soa_margin_cell_pmos"
echo "vdd_peak_v = $&vdd_peak"
echo "vdd_step_mv = $&vdd_step_mv"
echo "vneg_current_ua = $&vneg_current_ua"
echo "vddh_current_ua = $&vddh_current_ua"
echo "vneg_entry_pc = $&vneg_entry_pc"
echo "vddh_entry_pc = $&vddh_entry_pc"
echo "vneg_exit_pc = $&vneg_exit_pc"
echo "vddh_exit_pc = $&vddh_exit_pc"
.endc
.end
