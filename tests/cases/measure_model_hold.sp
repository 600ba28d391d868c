model bench holds: start and change of each row's storage node, and the traces
* Expected: row 5 from 1.70 V by -12 mV in hold A and from 1.75 V by -5 mV in hold B; row 6
* from 20 mV by +15 mV and from 10 mV by +20 mV; row 9 from 1.70 V by -100 mV and from 1.72 V
* by -70 mV; row 10 from 0 V by +50 mV and from 0 V by +80 mV. Traces from 0 ms (1.70 V and
* 10 mV) to 1 ms (1.688 V and 30 mV), 0.5 ms at 1.694 V and 20 mV.
* Hold A from 50n to 1.00005m, hold B from 1.00014m to 2.00014m. Each node moves linearly in
* a hold and elsewhere stands at a level that no hold has.
vsn5 xslice.xcell5_sn 0 PWL(0 0.5 40n 0.5 50n 1.7 1.00005m 1.688 1.00012m 0.5 1.00014m 1.75 2.00014m 1.745 2.0002m 0.5)
vsn6 xslice.xcell6_sn 0 PWL(0 0.5 40n 0.5 50n 0.02 1.00005m 0.035 1.00012m 0.5 1.00014m 0.01 2.00014m 0.03 2.0002m 0.5)
vsn9 xslice.xcell9_sn 0 PWL(0 0.5 40n 0.5 50n 1.7 1.00005m 1.6 1.00012m 0.5 1.00014m 1.72 2.00014m 1.65 2.0002m 0.5)
vsn10 xslice.xcell10_sn 0 PWL(0 0.5 40n 0.5 50n 0 1.00005m 0.05 1.00012m 0.5 1.00014m 0 2.00014m 0.08 2.0002m 0.5)
.control
tran 1u 2.0002m 0 10u
.endc
.include $ROOT/bench/measure/model_hold.spice
.end
