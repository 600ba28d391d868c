datasheet read's strobe on a bitline that falls for the 1 and sags for the 0
* Expected: SAE 2.05 ns and 2.55 ns after the edges, RBL 1.4 V at the first strobe and
* 1.7375 V at the second against a 1.6 V reference, so separations of 200 mV and 137.5 mV
vvdd vdd 0 1.8
vsae xmacro.sae 0 pwl(0 0 12n 0 12.1n 1.8 13n 1.8 13.1n 0 32.5n 0 32.6n 1.8 33.5n 1.8 33.6n 0)
vrbl xmacro.xcolumn0.xslice.rbl 0 pwl(0 1.8 10.05n 1.8 14.05n 1.0 20n 1.0 20.1n 1.8 30.05n 1.8 34.05n 1.7)
vref xmacro.xcolumn0.xslice.ref 0 1.6
.control
compose read_edges values 10e-9 30e-9
tran 20p 40n
.endc
.include $ROOT/bench/measure/read.spice
.end
