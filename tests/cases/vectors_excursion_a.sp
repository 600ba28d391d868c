wordline excursion from VLOW, the read cycle worst
* Expected: WWL5 0.12 V below VLOW in the cycle at 120n worst, WWL7 0.08 V in the cycle at 130n, 2 errors
* Every WWL sits on VLOW through its own offset source; VLOW rises 80 mV in the write, and the
* wordlines with it. Cycles: idle 100, write row 3 at 110, read row 3 at 120, closing idle 130
vvdd vdd 0 1.8
vvneg vneg 0 -0.2
vvlow xmacro.xperiphery.vlow 0 PWL(0 -0.2 111n -0.2 111.5n -0.12 113.5n -0.12 114n -0.2)
vdout0 dout0 0 1.8
vdout1 dout1 0 0
vdout2 dout2 0 0
vdout3 dout3 0 0
vdout4 dout4 0 0
vdout5 dout5 0 0
vdout6 dout6 0 0
vdout7 dout7 0 0
vdout8 dout8 0 0
vdout9 dout9 0 0
vdout10 dout10 0 0
vdout11 dout11 0 0
vdout12 dout12 0 0
vdout13 dout13 0 0
vdout14 dout14 0 0
vdout15 dout15 0 0
vwwl0 xmacro.wwl0 xmacro.xperiphery.vlow 0
vwwl1 xmacro.wwl1 xmacro.xperiphery.vlow 0
vwwl2 xmacro.wwl2 xmacro.xperiphery.vlow PWL(0 0 111.9n 0 112n 0.03 113n 0.03 113.1n 0)
vwwl3 xmacro.wwl3 xmacro.xperiphery.vlow PWL(0 0 110.9n 0 111n 3.5 114n 3.5 114.1n 0 124.9n 0 125n 0.04 126n 0.04 126.1n 0)
vwwl4 xmacro.wwl4 xmacro.xperiphery.vlow 0
vwwl5 xmacro.wwl5 xmacro.xperiphery.vlow PWL(0 0 121.9n 0 122n -0.12 123n -0.12 123.1n 0)
vwwl6 xmacro.wwl6 xmacro.xperiphery.vlow 0
vwwl7 xmacro.wwl7 xmacro.xperiphery.vlow PWL(0 0 134.9n 0 135n 0.08 136n 0.08 136.1n 0)
vwwl8 xmacro.wwl8 xmacro.xperiphery.vlow 0
vwwl9 xmacro.wwl9 xmacro.xperiphery.vlow 0
vwwl10 xmacro.wwl10 xmacro.xperiphery.vlow 0
vwwl11 xmacro.wwl11 xmacro.xperiphery.vlow 0
vwwl12 xmacro.wwl12 xmacro.xperiphery.vlow 0
vwwl13 xmacro.wwl13 xmacro.xperiphery.vlow 0
vwwl14 xmacro.wwl14 xmacro.xperiphery.vlow 0
vwwl15 xmacro.wwl15 xmacro.xperiphery.vlow 0
.control
tran 0.1n 140n
.endc
.include vectors_small.checks.spice
.control
echo "dout_errors = $&dout_errors"
echo "wwl_errors = $&wwl_errors"
echo "wwl_excursion_v = $&wwl_excursion"
echo "wwl_excursion_worst: $wwl_excursion_worst"
.endc
.end
