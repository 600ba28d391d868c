offset search against a latch that reads 1 below -12.3 mV
* Expected: -12.1875 mV, 4 reads of 1 in 8, bracket 0.625 mV, every read captured
* Reads 4 to 11 see 0, -40, -20, -10, -15, -12.5, -11.25 and -11.875 mV, of which -40, -20,
* -15 and -12.5 read as 1
.param vdd=1.8
.param reference_step=0.2
.param threshold=-12.3m
vvdd vdd 0 {vdd}
* Clock edges at 1n every 5.5n: PRE_b released 0.1n after each, SAE from 1.0n to 2.0n
vpre pre_b 0 PULSE(0 1.8 1.1n 0.1n 0.1n 4.0n 5.5n)
vsae sae 0 PULSE(0 1.8 2n 0.1n 0.1n 0.9n 5.5n)
* REF kicked 30 mV up from SAE's rise to the clock's fall, which moves a late sample
vref xcolumn0.xslice.ref 0 PULSE(1.6 1.63 2.1n 0.1n 0.1n 2.7n 5.5n)
crbl xcolumn0.xslice.rbl 0 20f
* LATCH
* Decides on RBL - REF as SAE rises
bdifference difference 0 V = v(xcolumn0.xslice.rbl) - v(xcolumn0.xslice.ref)
shold difference held vdd sae hold_switch
.model hold_switch sw vt=0.9 vh=0.01 ron=1 roff=1e12
chold held 0 10f
* ONE_b falls lower while SAE is high where RBL is below REF by more than the threshold. Both
* sit 10 mV below VDD between strobes, so that the tracking nodes are held at the operating point.
bone xcolumn0.one_b 0 V = v(vdd) - 10m - v(sae) / v(vdd) * (v(held) < threshold ? 0.9 : 0.4)
bzero xcolumn0.zero_b 0 V = v(vdd) - 10m - v(sae) / v(vdd) * (v(held) < threshold ? 0.4 : 0.9)
bdout dout0 0 V = v(held) < threshold ? v(vdd) : 0
.control
tran 50p 61.5n
.endc
.include $ROOT/bench/measure/offset.spice
.end
