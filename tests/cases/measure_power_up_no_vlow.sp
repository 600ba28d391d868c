power-up VLOW peak without the VLOW node
* Expected: a failed measure, since xmacro.xperiphery.vlow is missing
* Otherwise as measure_power_up.sp
vvlow vlow 0 pwl(0 0 10n -0.2 20n -0.2 24n 0.137 30n -0.05 60n -0.2)
.control
tran 0.1n 60n
let soa_margin = -0.21
set soa_worst = "xmacro.xperiphery.xvlow.xmn v(vlow)-v(vneg)"
let soa_margin_well = 0.35
.endc
.include $ROOT/bench/measure/power_up.spice
.end
