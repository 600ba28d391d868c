* MACRO
xmacro clk a0 a1 a2 a3 re we tm
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vref vdd vddh vneg 0 phegainram

* DATA PIN DRIVERS
xdrive_din0 source_din0 0 0 pins_source pins_source din0 sky130_fd_sc_hd__buf_2
xdrive_din1 source_din1 0 0 pins_source pins_source din1 sky130_fd_sc_hd__buf_2
xdrive_din2 source_din2 0 0 pins_source pins_source din2 sky130_fd_sc_hd__buf_2
xdrive_din3 source_din3 0 0 pins_source pins_source din3 sky130_fd_sc_hd__buf_2
xdrive_din4 source_din4 0 0 pins_source pins_source din4 sky130_fd_sc_hd__buf_2
xdrive_din5 source_din5 0 0 pins_source pins_source din5 sky130_fd_sc_hd__buf_2
xdrive_din6 source_din6 0 0 pins_source pins_source din6 sky130_fd_sc_hd__buf_2
xdrive_din7 source_din7 0 0 pins_source pins_source din7 sky130_fd_sc_hd__buf_2
xdrive_din8 source_din8 0 0 pins_source pins_source din8 sky130_fd_sc_hd__buf_2
xdrive_din9 source_din9 0 0 pins_source pins_source din9 sky130_fd_sc_hd__buf_2
xdrive_din10 source_din10 0 0 pins_source pins_source din10 sky130_fd_sc_hd__buf_2
xdrive_din11 source_din11 0 0 pins_source pins_source din11 sky130_fd_sc_hd__buf_2
xdrive_din12 source_din12 0 0 pins_source pins_source din12 sky130_fd_sc_hd__buf_2
xdrive_din13 source_din13 0 0 pins_source pins_source din13 sky130_fd_sc_hd__buf_2
xdrive_din14 source_din14 0 0 pins_source pins_source din14 sky130_fd_sc_hd__buf_2
xdrive_din15 source_din15 0 0 pins_source pins_source din15 sky130_fd_sc_hd__buf_2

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
