thin device margin with the thin NMOS class worst
* Expected: margin -0.12 V at the NMOS, and the least of all classes, a kit cell's, kept apart
vvdd vdd 0 1.8
.control
op
let soa_margin_thin_nmos = -0.12
set soa_worst_thin_nmos = "xtimed.xmn abs(v(a)-v(b))"
let soa_margin_thin_pmos = 0.05
set soa_worst_thin_pmos = "xtimed.xmp v(c)-v(vdd)"
let soa_margin = -0.3
set soa_worst = "xdrive_clk.x0 v(clk)-v(vdd)"
.endc
.include $ROOT/bench/measure/thin_margin.spice
.end
