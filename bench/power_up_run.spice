* RAMP AND MARGINS
* Supply ramps end by 50 ns in every order; the device-limit block then takes the least
* margin over the ramp, with the well junctions that the function bench checks.
.control
tran 0.1n 60n
.endc
.include $ROOT/build/soa/slice.spice
.include $ROOT/bench/well_junctions.spice
.control
meas tran vlow_peak max v(xmacro.xperiphery.vlow)
echo "soa_worst: $soa_worst"
echo "soa_margin_v = $&soa_margin"
echo "soa_margin_well_v = $&soa_margin_well"
echo "vlow_peak_v = $&vlow_peak"
.endc
