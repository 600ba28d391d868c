* POWER-UP ON THE SLICE
* The slice from the supplies' start to the first clock edge at 60 ns, every pin held low
* through its driver. A deck sets its order by altering the harness ramps, then runs
* power_up_run.spice.
.option klu
.csparam vdd_level={vdd} vddh_level={vddh} vneg_level={vneg}
.include $ROOT/bench/reference.spice
.include $ROOT/bench/harness.spice
.include $ROOT/spice/periphery.spice
.include $ROOT/spice/column.spice
.include $ROOT/bench/slice.spice
vsource_clk source_clk 0 0
vsource_a0 source_a0 0 0
vsource_a1 source_a1 0 0
vsource_a2 source_a2 0 0
vsource_a3 source_a3 0 0
vsource_re source_re 0 0
vsource_we source_we 0 0
vsource_tm source_tm 0 0
vsource_din0 source_din0 0 0
