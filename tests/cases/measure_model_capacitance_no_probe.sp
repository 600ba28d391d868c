model bench's storage-node capacitance without the probe's bias source
* Expected: an error, since vbias is missing and the probe stays at 0 V
* Otherwise as measure_model_capacitance.sp
rbias 0 xslice.xcell5_sn 1e12
iprobe 0 xslice.xcell5_sn dc 0 ac 1
cfixed xslice.xcell5_sn 0 1f
djunction 0 xslice.xcell5_sn junction
.model junction d is=1e-20 cjo=2f vj=0.8 m=0.5
* gmin as in the deck: the default 1e-12 S would halve the bias through 1 Tohm
.option gmin=1e-19
.include $ROOT/bench/measure/model_capacitance.spice
.end
