function: supply ramp, lone 1 and lone 0, a 0 read after its write, test mode entered and left
* KLU, which factors the whole macro four times faster than Sparse: 63 s against 90 s for the first 120 ns
.option klu
.include $ROOT/bench/reference.spice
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
.include $ROOT/bench/well_junctions.spice

.control
let errors = dout_errors + wwl_errors + overlap_steps + strobe_errors
let wwl_excursion_mv = wwl_excursion * 1e3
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
echo "soa_worst_array_mr: $soa_worst_array_mr"
echo "soa_margin_array_mr_v = $&soa_margin_array_mr"
echo "wwl_excursion_worst: $wwl_excursion_worst"
echo "wwl_excursion_mv = $&wwl_excursion_mv"
.endc

.include $ROOT/bench/measure/function.spice
.end
