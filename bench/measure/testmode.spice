.control
* Rates over the settled part of each hold, in mV/ms
let gmin = 1e-18
let c_sn = 20.5e-15
let first = hold_starts[0] + 50e-6
let last = hold_ends[0] - 10e-6
meas tran start_normal find v(xmacro.xcolumn0.xslice.xcell5_sn) at=$&first
meas tran end_normal find v(xmacro.xcolumn0.xslice.xcell5_sn) at=$&last
let rate_normal = (start_normal - end_normal) / (last - first) * 1e-3 * 1e3
let first = hold_starts[1] + 20e-6
let last = hold_ends[1] - 10e-6
meas tran start_test find v(xmacro.xcolumn0.xslice.xcell5_sn) at=$&first
meas tran end_test find v(xmacro.xcolumn0.xslice.xcell5_sn) at=$&last
meas tran vlow_test avg v(xmacro.xperiphery.vlow) from=$&first to=$&last
let rate_test = (start_test - end_test) / (last - first) * 1e-3 * 1e3
let gmin_rate = gmin * start_normal / c_sn
echo "vlow_test_v = $&vlow_test"
echo "rate_normal_mv_per_ms = $&rate_normal"
echo "rate_test_mv_per_ms = $&rate_test"
echo "gmin_rate_mv_per_ms = $&gmin_rate"
* Divide only where the normal rate stands clear of gmin: at ss and 0 C it can be zero
if rate_normal gt 10 * gmin_rate
  let droop_ratio = rate_test / rate_normal
  echo "droop_ratio = $&droop_ratio"
else
  echo "normal-mode droop is within ten times the gmin rate: no ratio"
end
.endc
