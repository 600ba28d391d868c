power: alternate checkerboard write and read at 100 MHz
* KLU, which factors the whole macro four times faster than Sparse: 63 s against 90 s for the first 120 ns
.option klu
.include $ROOT/bench/harness.spice
.include $ROOT/spice/periphery.spice
.include $ROOT/spice/column.spice
.include $ROOT/spice/phegainram.spice
.include $ROOT/bench/macro.spice
.include $ROOT/build/vectors/power.spice
.save v(vdd) v(vneg) v(xmacro.xperiphery.vlow) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+ v(xmacro.wwl0) v(xmacro.wwl1) v(xmacro.wwl2) v(xmacro.wwl3) v(xmacro.wwl4) v(xmacro.wwl5)
+ v(xmacro.wwl6) v(xmacro.wwl7) v(xmacro.wwl8) v(xmacro.wwl9) v(xmacro.wwl10) v(xmacro.wwl11)
+ v(xmacro.wwl12) v(xmacro.wwl13) v(xmacro.wwl14) v(xmacro.wwl15)
+ v(vdd_source) v(vddh_source) i(vsupply_vdd) i(vsupply_vddh) i(vsupply_vneg)

.control
tran 0.5n $&t_stop
.endc

.include $ROOT/build/vectors/power.checks.spice

.control
* Whole cycles from the first write; the host decoupling is charged by then
let first = read_edges[0] - 10e-9
let last = read_edges[15] + 10e-9
let power_vdd = -v(vdd_source) * i(vsupply_vdd)
let power_vddh = -v(vddh_source) * i(vsupply_vddh)
meas tran average_vdd avg power_vdd from=$&first to=$&last
meas tran average_vddh avg power_vddh from=$&first to=$&last
meas tran average_vneg avg i(vsupply_vneg) from=$&first to=$&last
* Static draw over the last 20 ns of the clock stop after the last read
let quiet = vecmin(hold_starts) + 10e-9
let quiet_end = vecmax(hold_ends)
meas tran static_vdd avg power_vdd from=$&quiet to=$&quiet_end
meas tran static_vddh avg power_vddh from=$&quiet to=$&quiet_end
let power_mw = (average_vdd + average_vddh) * 1e3
let power_vdd_mw = average_vdd * 1e3
let power_vddh_mw = average_vddh * 1e3
let vneg_current_ua = average_vneg * 1e6
echo "errors = $&dout_errors"
echo "power_vdd_mw = $&power_vdd_mw"
echo "power_vddh_mw = $&power_vddh_mw"
echo "vneg_current_ua = $&vneg_current_ua"
let static_uw = (static_vdd + static_vddh) * 1e6
echo "static_uw = $&static_uw"
echo "power_mw = $&power_mw"
.endc
.end
