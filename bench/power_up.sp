power-up in the chosen order: VNEG, then VDDH, then VDD with VREF and the pins
.include $ROOT/bench/power_up.spice
.include $ROOT/bench/power_up_run.spice
.end
