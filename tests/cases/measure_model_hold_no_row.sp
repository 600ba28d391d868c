model bench holds with row 10 missing
* Expected: a failed run
* Otherwise as measure_model_hold.sp
vsn5 xslice.xcell5_sn 0 PWL(0 0.5 40n 0.5 50n 1.7 1.00005m 1.688 1.00012m 0.5 1.00014m 1.75 2.00014m 1.745 2.0002m 0.5)
vsn6 xslice.xcell6_sn 0 PWL(0 0.5 40n 0.5 50n 0.02 1.00005m 0.035 1.00012m 0.5 1.00014m 0.01 2.00014m 0.03 2.0002m 0.5)
vsn9 xslice.xcell9_sn 0 PWL(0 0.5 40n 0.5 50n 1.7 1.00005m 1.6 1.00012m 0.5 1.00014m 1.72 2.00014m 1.65 2.0002m 0.5)
.control
tran 1u 2.0002m 0 10u
.endc
.include $ROOT/bench/measure/model_hold.spice
.end
