access from CLK to the slowest DOUT, the falling read slowest
* Expected: 3.2 ns, DOUT12 falling in the third read; DOUT7 rises 2.5 ns after the second
* Clock edges cross half VDD at 90.05n, 100.05n and 110.05n; DOUT bits 2 ns after, unless named
vvdd vdd 0 1.8
vclk clk 0 PULSE(0 1.8 90n 0.1n 0.1n 4.9n 10n)
vdout0 dout0 0 PWL(0 0 102n 0 102.1n 1.8 112n 1.8 112.1n 0)
vdout1 dout1 0 PWL(0 0 102n 0 102.1n 1.8 112n 1.8 112.1n 0)
vdout2 dout2 0 PWL(0 0 102n 0 102.1n 1.8 112n 1.8 112.1n 0)
vdout3 dout3 0 PWL(0 0 102n 0 102.1n 1.8 112n 1.8 112.1n 0)
vdout4 dout4 0 PWL(0 0 102n 0 102.1n 1.8 112n 1.8 112.1n 0)
vdout5 dout5 0 PWL(0 0 102n 0 102.1n 1.8 112n 1.8 112.1n 0)
vdout6 dout6 0 PWL(0 0 102n 0 102.1n 1.8 112n 1.8 112.1n 0)
vdout7 dout7 0 PWL(0 0 102.5n 0 102.6n 1.8 112n 1.8 112.1n 0)
vdout8 dout8 0 PWL(0 0 102n 0 102.1n 1.8 112n 1.8 112.1n 0)
vdout9 dout9 0 PWL(0 0 102n 0 102.1n 1.8 112n 1.8 112.1n 0)
vdout10 dout10 0 PWL(0 0 102n 0 102.1n 1.8 112n 1.8 112.1n 0)
vdout11 dout11 0 PWL(0 0 102n 0 102.1n 1.8 112n 1.8 112.1n 0)
vdout12 dout12 0 PWL(0 0 102n 0 102.1n 1.8 113.2n 1.8 113.3n 0)
vdout13 dout13 0 PWL(0 0 102n 0 102.1n 1.8 112n 1.8 112.1n 0)
vdout14 dout14 0 PWL(0 0 102n 0 102.1n 1.8 112n 1.8 112.1n 0)
vdout15 dout15 0 PWL(0 0 102n 0 102.1n 1.8 112n 1.8 112.1n 0)
.control
compose read_edges values 90e-9 100e-9 110e-9
tran 0.1n 120n
.endc
.include $ROOT/bench/measure/access.spice
.end
