power-up VLOW peak on a VLOW that overshoots as VDDH ramps
* Expected: VLOW peak 0.137 V at 24 ns, above the 0.09 V bump at 5 ns, and the device-limit
* figures printed as given
vvlow xmacro.xperiphery.vlow 0 pwl(0 0 5n 0.09 10n -0.2 20n -0.2 24n 0.137 30n -0.05 60n -0.2)
.control
tran 0.1n 60n
let soa_margin = -0.21
set soa_worst = "xmacro.xperiphery.xvlow.xmn v(vlow)-v(vneg)"
let soa_margin_well = 0.35
.endc
.include $ROOT/bench/measure/power_up.spice
.end
