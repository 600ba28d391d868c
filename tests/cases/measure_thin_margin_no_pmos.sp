thin device margin without the thin PMOS class
* Expected: an error, since the device-limit checks gave no thin PMOS margin
vvdd vdd 0 1.8
.control
op
let soa_margin_thin_nmos = 0.2
set soa_worst_thin_nmos = "xtimed.xmn abs(v(a)-v(b))"
let soa_margin = 0.2
set soa_worst = "xtimed.xmn abs(v(a)-v(b))"
.endc
.include $ROOT/bench/measure/thin_margin.spice
.end
