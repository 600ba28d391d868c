droop rates with the storage node missing
* Expected: a failed run, since the deck drives cell 6, not cell 5
* Otherwise as measure_testmode.sp
vsn xmacro.xcolumn0.xslice.xcell6_sn 0 PWL(0 1.72 90n 1.72 30.09u 1.7 1000.09u 1.699515
+ 1000.14u 1.699515 1010.14u 1.689515 1200.14u 1.687615 1210u 1.687615)
vvlow xmacro.xperiphery.vlow 0 PWL(0 -0.2 1000.12u -0.2 1000.14u 0.012 1210u 0.012)
.control
compose hold_starts values 90e-9 1000140e-9
compose hold_ends values 1000090e-9 1200140e-9
tran 1u 1210u 0 10u
.endc
.include $ROOT/bench/measure/testmode.spice
.end
