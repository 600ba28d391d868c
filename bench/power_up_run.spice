* RAMP AND MARGINS
* Supply ramps end by 50 ns in every order; the device-limit block then takes the least
* margin over the ramp, and the well junctions are checked as in the function bench.
.control
tran 0.1n 60n
.endc
.include $ROOT/build/soa/slice.spice
.control
let well_vneg = floor(vecmin(v(vdd) - v(vneg)) * 1e6 + 0.5) / 1e6
let well_vlow = floor(vecmin(v(vdd) - v(xmacro.xperiphery.vlow)) * 1e6 + 0.5) / 1e6
let soa_margin_well = well_vneg
if well_vlow lt well_vneg
  let soa_margin_well = well_vlow
end
if soa_margin_well lt soa_margin
  let soa_margin = soa_margin_well
  set soa_worst = "p-well to deep n-well"
end
meas tran vlow_peak max v(xmacro.xperiphery.vlow)
echo "soa_worst: $soa_worst"
echo "soa_margin_v = $&soa_margin"
echo "soa_margin_well_v = $&soa_margin_well"
echo "vlow_peak_v = $&vlow_peak"
.endc
