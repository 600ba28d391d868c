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
echo "power_vdd_mw = $&power_vdd_mw"
echo "power_vddh_mw = $&power_vddh_mw"
echo "vneg_current_ua = $&vneg_current_ua"
let static_uw = (static_vdd + static_vddh) * 1e6
echo "static_uw = $&static_uw"
echo "power_mw = $&power_mw"
.endc
