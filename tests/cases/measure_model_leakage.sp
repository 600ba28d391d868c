model bench's storage-node currents from four resistors
* Expected: at each level, level / 1, 2, 4 and 0.5 Mohm out of SN for hold_low, hold_high,
* test_low and test_high, 16 levels from -0.1 V to 1.8 V
rhold_low xhold_low.sn 0 1e6
rhold_high xhold_high.sn 0 2e6
rtest_low xtest_low.sn 0 4e6
rtest_high xtest_high.sn 0 0.5e6
vhold_low xhold_low.sn 0 0
vhold_high xhold_high.sn 0 0
vtest_low xtest_low.sn 0 0
vtest_high xtest_high.sn 0 0
.include $ROOT/bench/measure/model_leakage.spice
.end
