model bench's storage-node currents without the test_high source
* Expected: an error, since vtest_high is missing
* Otherwise as measure_model_leakage.sp
rhold_low xhold_low.sn 0 1e6
rhold_high xhold_high.sn 0 2e6
rtest_low xtest_low.sn 0 4e6
vhold_low xhold_low.sn 0 0
vhold_high xhold_high.sn 0 0
vtest_low xtest_low.sn 0 0
.include $ROOT/bench/measure/model_leakage.spice
.end
