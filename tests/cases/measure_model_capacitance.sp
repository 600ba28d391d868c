model bench's storage-node capacitance on a junction whose capacitance falls with bias
* Expected: 1 fF fixed and a junction of 2 fF at 0 V, 0.8 V built in, grading 0.5, so 3 fF at
* 0 V and 1 + 2 / sqrt(3) = 2.1547 fF reverse-biased by 1.6 V
vbias bias 0 0
rbias bias xslice.xcell5_sn 1e12
iprobe 0 xslice.xcell5_sn dc 0 ac 1
cfixed xslice.xcell5_sn 0 1f
djunction 0 xslice.xcell5_sn junction
.model junction d is=1e-20 cjo=2f vj=0.8 m=0.5
* gmin as in the deck: the default 1e-12 S would halve the bias through 1 Tohm
.option gmin=1e-19
.include $ROOT/bench/measure/model_capacitance.spice
.end
