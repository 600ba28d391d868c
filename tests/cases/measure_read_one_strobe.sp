datasheet read's strobe with SAE missing in the second read
* Expected: a failed measure, since SAE rises once
* Otherwise as measure_read.sp
vvdd vdd 0 1.8
vsae xmacro.sae 0 pwl(0 0 12n 0 12.1n 1.8 13n 1.8 13.1n 0)
vrbl xmacro.xcolumn0.xslice.rbl 0 pwl(0 1.8 10.05n 1.8 14.05n 1.0 20n 1.0 20.1n 1.8 30.05n 1.8 34.05n 1.7)
vref xmacro.xcolumn0.xslice.ref 0 1.6
.control
compose read_edges values 10e-9 30e-9
tran 20p 40n
.endc
.include $ROOT/bench/measure/read.spice
.end
