* VLOW PEAK OVER THE RAMP
.control
meas tran vlow_peak max v(xmacro.xperiphery.vlow)
echo "soa_worst: $soa_worst"
echo "soa_margin_v = $&soa_margin"
echo "soa_margin_well_v = $&soa_margin_well"
echo "vlow_peak_v = $&vlow_peak"
.endc
