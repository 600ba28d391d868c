separation at each strobe and storage-node droop, the 1 worst
* Expected: separation of the 1 140 mV (the first read), of the 0 180 mV (the second), 140 mV in
* all; storage node as measure_retention_a.sp
* SAE crosses half VDD 1.05 ns after each read edge (100n, 150n, 300n, 350n), where RBL
* passes its level; after it RBL moves on and REF steps 20 mV up. SN of the 1 falls from 1.75 V
* to 1.735 V in its hold (5n to 210n), SN of the 0 rises from -23 mV to -4 mV in its own
* (215n to 420n), so the 1 leaks 1.5e6 fA on 20.5 fF over 205 ns.
vvdd vdd 0 1.8
vsae xmacro.sae 0 PWL(0 0 101n 0 101.1n 1.8 102n 1.8 102.1n 0 151n 0 151.1n 1.8 152n 1.8
+ 152.1n 0 301n 0 301.1n 1.8 302n 1.8 302.1n 0 351n 0 351.1n 1.8 352n 1.8 352.1n 0)
vrbl xmacro.xcolumn0.xslice.rbl 0 PWL(0 1.8 100n 1.8 101.05n 1.48 102.05n 1.38 103n 1.8
+ 150n 1.8 151.05n 1.42 152.05n 1.32 153n 1.8 300n 1.8 301.05n 1.92 302.05n 1.89 303n 1.8
+ 350n 1.8 351.05n 1.8 352.05n 1.77 353n 1.8)
vref xmacro.xcolumn0.xslice.ref 0 PWL(0 1.62 101.5n 1.62 101.6n 1.64 103n 1.64 103.1n 1.62
+ 151.5n 1.62 151.6n 1.64 153n 1.64 153.1n 1.62 301.5n 1.62 301.6n 1.64 303n 1.64 303.1n 1.62
+ 351.5n 1.62 351.6n 1.64 353n 1.64 353.1n 1.62)
vsn xmacro.xcolumn0.xslice.xcell5_sn 0 PWL(0 1.8 5n 1.75 210n 1.735 212n 0.2 215n -0.023 420n -0.004 430n -0.004)
.control
compose read_edges values 100e-9 150e-9 300e-9 350e-9
compose read_expect0 values 1 1 0 0
compose hold_starts values 5e-9 15e-9 25e-9 35e-9 45e-9 55e-9 65e-9 75e-9 85e-9 95e-9 105e-9
+ 115e-9 125e-9 135e-9 145e-9 155e-9 165e-9 175e-9 185e-9 195e-9 205e-9 215e-9 225e-9 235e-9
+ 245e-9 255e-9 265e-9 275e-9 285e-9 295e-9 305e-9 315e-9 325e-9 335e-9 345e-9 355e-9 365e-9
+ 375e-9 385e-9 395e-9 405e-9 415e-9
compose hold_ends values 10e-9 20e-9 30e-9 40e-9 50e-9 60e-9 70e-9 80e-9 90e-9 100e-9 110e-9
+ 120e-9 130e-9 140e-9 150e-9 160e-9 170e-9 180e-9 190e-9 200e-9 210e-9 220e-9 230e-9 240e-9
+ 250e-9 260e-9 270e-9 280e-9 290e-9 300e-9 310e-9 320e-9 330e-9 340e-9 350e-9 360e-9 370e-9
+ 380e-9 390e-9 400e-9 410e-9 420e-9
tran 0.1n 430n
.endc
.include $ROOT/bench/measure/retention.spice
.end
