droop rates of a stored 1 in the normal-mode and test-mode holds
* Expected: normal 0.5 mV/ms, test mode 10 mV/ms, ratio 20, VLOW 12 mV in test mode, gmin rate
* 8.29e-5 mV/ms from SN at 1.7 V
* Holds from 90n to 1000.09u and from 1000.14u to 1200.14u, as in the bench. SN falls 20 mV in
* the first 30 us of the first hold and 10 mV in the first 10 us of the second, outside the
* settled parts that the rates cover.
vsn xmacro.xcolumn0.xslice.xcell5_sn 0 PWL(0 1.72 90n 1.72 30.09u 1.7 1000.09u 1.699515
+ 1000.14u 1.699515 1010.14u 1.689515 1200.14u 1.687615 1210u 1.687615)
vvlow xmacro.xperiphery.vlow 0 PWL(0 -0.2 1000.12u -0.2 1000.14u 0.012 1210u 0.012)
.control
compose hold_starts values 90e-9 1000140e-9
compose hold_ends values 1000090e-9 1200140e-9
tran 1u 1210u 0 10u
.endc
.include $ROOT/bench/measure/testmode.spice
.end
