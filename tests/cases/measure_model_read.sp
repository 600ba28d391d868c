model bench reads: storage node, margin at the strobe and DOUT, then access both ways
* Expected records: read 2 0.9 0.25 1.8, read 7 0.3 -0.05 0, read 7 1.2 0.4 1.8; DOUT falls
* 2.3 ns after the second read's clock edge and rises 2.6 ns after the third's
* Reads at 90n, 100n and 110n. SAE crosses half VDD 1.55 ns after each edge, where RBL passes
* its level; after it RBL moves on and REF steps 20 mV up. Rows 2 and 7 change level between
* reads.
vvdd vdd 0 1.8
vclk clk 0 PULSE(0 1.8 90n 0.1n 0.1n 4.9n 10n)
vsn2 xmacro.xcolumn0.xslice.xcell2_sn 0 PWL(0 1.1 89n 1.1 89.5n 0.9 95n 0.9 95.5n 1.3)
vsn7 xmacro.xcolumn0.xslice.xcell7_sn 0 PWL(0 0.5 99n 0.5 99.5n 0.3 105n 0.3 105.5n 1.2)
vsae xmacro.sae 0 PWL(0 0 91.5n 0 91.6n 1.8 92.5n 1.8 92.6n 0 101.5n 0 101.6n 1.8 102.5n 1.8 102.6n 0
+ 111.5n 0 111.6n 1.8 112.5n 1.8 112.6n 0)
vrbl xmacro.xcolumn0.xslice.rbl 0 PWL(0 1.8 90n 1.8 91.55n 1.35 92.55n 1.25 93n 1.8
+ 100n 1.8 101.55n 1.65 102.55n 1.62 103n 1.8 110n 1.8 111.55n 1.2 112.55n 1.1 113n 1.8)
vref xmacro.xcolumn0.xslice.ref 0 PWL(0 1.6 91.6n 1.6 91.7n 1.62 93n 1.62 93.1n 1.6
+ 101.6n 1.6 101.7n 1.62 103n 1.62 103.1n 1.6 111.6n 1.6 111.7n 1.62 113n 1.62 113.1n 1.6)
vdout dout0 0 PWL(0 0 92.45n 0 92.55n 1.8 102.3n 1.8 102.4n 0 112.6n 0 112.7n 1.8)
.control
tran 0.1n 120n
compose read_edges values 90e-9 100e-9 110e-9
compose read_rows values 2 7 7
let t_stop = 120e-9
.endc
.include $ROOT/bench/measure/model_read.spice
.end
