* MACRO
xmacro clk a0 a1 a2 a3 re we tm
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vref vdd vddh vneg 0 phegainram

* OUTPUT LOADS
cload0 dout0 0 10f
cload1 dout1 0 10f
cload2 dout2 0 10f
cload3 dout3 0 10f
cload4 dout4 0 10f
cload5 dout5 0 10f
cload6 dout6 0 10f
cload7 dout7 0 10f
cload8 dout8 0 10f
cload9 dout9 0 10f
cload10 dout10 0 10f
cload11 dout11 0 10f
cload12 dout12 0 10f
cload13 dout13 0 10f
cload14 dout14 0 10f
cload15 dout15 0 10f
