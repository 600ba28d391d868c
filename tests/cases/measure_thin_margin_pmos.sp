thin device margin with the thin PMOS class worst
* Expected: margin -0.07 V at the PMOS, which is also the least of all classes
vvdd vdd 0 1.8
.control
op
let soa_margin_thin_nmos = 0.2
set soa_worst_thin_nmos = "xtimed.xmn abs(v(a)-v(b))"
let soa_margin_thin_pmos = -0.07
set soa_worst_thin_pmos = "xtimed.xmp v(c)-v(vdd)"
let soa_margin = -0.07
set soa_worst = "xtimed.xmp v(c)-v(vdd)"
.endc
.include $ROOT/bench/measure/thin_margin.spice
.end
