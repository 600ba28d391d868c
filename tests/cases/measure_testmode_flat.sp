droop rates with no normal-mode droop
* Expected: normal 0 mV/ms, test mode 10 mV/ms, no ratio, since the normal rate is within ten
* times the gmin rate
* SN as in measure_testmode.sp, but flat at 1.7 V after the first 30 us of the first hold
vsn xmacro.xcolumn0.xslice.xcell5_sn 0 PWL(0 1.72 90n 1.72 30.09u 1.7 1000.09u 1.7
+ 1000.14u 1.7 1010.14u 1.69 1200.14u 1.6881 1210u 1.6881)
vvlow xmacro.xperiphery.vlow 0 PWL(0 -0.2 1000.12u -0.2 1000.14u 0.012 1210u 0.012)
.control
compose hold_starts values 90e-9 1000140e-9
compose hold_ends values 1000090e-9 1200140e-9
tran 1u 1210u 0 10u
.endc
.include $ROOT/bench/measure/testmode.spice
.end
