.subckt phegainram CLK A0 A1 A2 A3 RE WE TM DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10
+ DIN11 DIN12 DIN13 DIN14 DIN15 DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10
+ DOUT11 DOUT12 DOUT13 DOUT14 DOUT15 VREF VDD VDDH VNEG VSS

* CLOCK
xclock CLK VSS VSS VDD VDD clock sky130_fd_sc_hd__clkbuf_8

* INPUT REGISTERS
xaddress0 clock A0 VSS VSS VDD VDD address0 sky130_fd_sc_hd__dfxtp_1
xaddress1 clock A1 VSS VSS VDD VDD address1 sky130_fd_sc_hd__dfxtp_1
xaddress2 clock A2 VSS VSS VDD VDD address2 sky130_fd_sc_hd__dfxtp_1
xaddress3 clock A3 VSS VSS VDD VDD address3 sky130_fd_sc_hd__dfxtp_1
xread clock RE VSS VSS VDD VDD read sky130_fd_sc_hd__dfxtp_1
xwrite clock WE VSS VSS VDD VDD write sky130_fd_sc_hd__dfxtp_1

* DATA REGISTER
* Load DIN only in write and idle cycles, so WBL stays still while a read senses RBL through
* their coupling
xload_select WE RE VSS VSS VDD VDD load_select sky130_fd_sc_hd__or2b_1
xload_buffer load_select VSS VSS VDD VDD load sky130_fd_sc_hd__buf_4
xdata_mux0 data0 DIN0 load VSS VSS VDD VDD data_next0 sky130_fd_sc_hd__mux2_1
xdata0 clock data_next0 VSS VSS VDD VDD data0 sky130_fd_sc_hd__dfxtp_1
xdata_invert0 data0 VSS VSS VDD VDD data_b0 sky130_fd_sc_hd__inv_1
xdata_mux1 data1 DIN1 load VSS VSS VDD VDD data_next1 sky130_fd_sc_hd__mux2_1
xdata1 clock data_next1 VSS VSS VDD VDD data1 sky130_fd_sc_hd__dfxtp_1
xdata_invert1 data1 VSS VSS VDD VDD data_b1 sky130_fd_sc_hd__inv_1
xdata_mux2 data2 DIN2 load VSS VSS VDD VDD data_next2 sky130_fd_sc_hd__mux2_1
xdata2 clock data_next2 VSS VSS VDD VDD data2 sky130_fd_sc_hd__dfxtp_1
xdata_invert2 data2 VSS VSS VDD VDD data_b2 sky130_fd_sc_hd__inv_1
xdata_mux3 data3 DIN3 load VSS VSS VDD VDD data_next3 sky130_fd_sc_hd__mux2_1
xdata3 clock data_next3 VSS VSS VDD VDD data3 sky130_fd_sc_hd__dfxtp_1
xdata_invert3 data3 VSS VSS VDD VDD data_b3 sky130_fd_sc_hd__inv_1
xdata_mux4 data4 DIN4 load VSS VSS VDD VDD data_next4 sky130_fd_sc_hd__mux2_1
xdata4 clock data_next4 VSS VSS VDD VDD data4 sky130_fd_sc_hd__dfxtp_1
xdata_invert4 data4 VSS VSS VDD VDD data_b4 sky130_fd_sc_hd__inv_1
xdata_mux5 data5 DIN5 load VSS VSS VDD VDD data_next5 sky130_fd_sc_hd__mux2_1
xdata5 clock data_next5 VSS VSS VDD VDD data5 sky130_fd_sc_hd__dfxtp_1
xdata_invert5 data5 VSS VSS VDD VDD data_b5 sky130_fd_sc_hd__inv_1
xdata_mux6 data6 DIN6 load VSS VSS VDD VDD data_next6 sky130_fd_sc_hd__mux2_1
xdata6 clock data_next6 VSS VSS VDD VDD data6 sky130_fd_sc_hd__dfxtp_1
xdata_invert6 data6 VSS VSS VDD VDD data_b6 sky130_fd_sc_hd__inv_1
xdata_mux7 data7 DIN7 load VSS VSS VDD VDD data_next7 sky130_fd_sc_hd__mux2_1
xdata7 clock data_next7 VSS VSS VDD VDD data7 sky130_fd_sc_hd__dfxtp_1
xdata_invert7 data7 VSS VSS VDD VDD data_b7 sky130_fd_sc_hd__inv_1
xdata_mux8 data8 DIN8 load VSS VSS VDD VDD data_next8 sky130_fd_sc_hd__mux2_1
xdata8 clock data_next8 VSS VSS VDD VDD data8 sky130_fd_sc_hd__dfxtp_1
xdata_invert8 data8 VSS VSS VDD VDD data_b8 sky130_fd_sc_hd__inv_1
xdata_mux9 data9 DIN9 load VSS VSS VDD VDD data_next9 sky130_fd_sc_hd__mux2_1
xdata9 clock data_next9 VSS VSS VDD VDD data9 sky130_fd_sc_hd__dfxtp_1
xdata_invert9 data9 VSS VSS VDD VDD data_b9 sky130_fd_sc_hd__inv_1
xdata_mux10 data10 DIN10 load VSS VSS VDD VDD data_next10 sky130_fd_sc_hd__mux2_1
xdata10 clock data_next10 VSS VSS VDD VDD data10 sky130_fd_sc_hd__dfxtp_1
xdata_invert10 data10 VSS VSS VDD VDD data_b10 sky130_fd_sc_hd__inv_1
xdata_mux11 data11 DIN11 load VSS VSS VDD VDD data_next11 sky130_fd_sc_hd__mux2_1
xdata11 clock data_next11 VSS VSS VDD VDD data11 sky130_fd_sc_hd__dfxtp_1
xdata_invert11 data11 VSS VSS VDD VDD data_b11 sky130_fd_sc_hd__inv_1
xdata_mux12 data12 DIN12 load VSS VSS VDD VDD data_next12 sky130_fd_sc_hd__mux2_1
xdata12 clock data_next12 VSS VSS VDD VDD data12 sky130_fd_sc_hd__dfxtp_1
xdata_invert12 data12 VSS VSS VDD VDD data_b12 sky130_fd_sc_hd__inv_1
xdata_mux13 data13 DIN13 load VSS VSS VDD VDD data_next13 sky130_fd_sc_hd__mux2_1
xdata13 clock data_next13 VSS VSS VDD VDD data13 sky130_fd_sc_hd__dfxtp_1
xdata_invert13 data13 VSS VSS VDD VDD data_b13 sky130_fd_sc_hd__inv_1
xdata_mux14 data14 DIN14 load VSS VSS VDD VDD data_next14 sky130_fd_sc_hd__mux2_1
xdata14 clock data_next14 VSS VSS VDD VDD data14 sky130_fd_sc_hd__dfxtp_1
xdata_invert14 data14 VSS VSS VDD VDD data_b14 sky130_fd_sc_hd__inv_1
xdata_mux15 data15 DIN15 load VSS VSS VDD VDD data_next15 sky130_fd_sc_hd__mux2_1
xdata15 clock data_next15 VSS VSS VDD VDD data15 sky130_fd_sc_hd__dfxtp_1
xdata_invert15 data15 VSS VSS VDD VDD data_b15 sky130_fd_sc_hd__inv_1

* CONTROL
xtiming clock read write PRE_b RWL_EN WWL_EN SAE VDD VSS timing_control
xdecoder address0 address1 address2 address3
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 VDD VSS
+ row_decoder

* WORDLINE DRIVERS
xrwl0 SEL0 RWL_EN RWL0 VDD VSS rwl_driver
xwwl0 SEL0 WWL_EN WWL0 VDD VDDH VLOW VSS wwl_driver
xrwl1 SEL1 RWL_EN RWL1 VDD VSS rwl_driver
xwwl1 SEL1 WWL_EN WWL1 VDD VDDH VLOW VSS wwl_driver
xrwl2 SEL2 RWL_EN RWL2 VDD VSS rwl_driver
xwwl2 SEL2 WWL_EN WWL2 VDD VDDH VLOW VSS wwl_driver
xrwl3 SEL3 RWL_EN RWL3 VDD VSS rwl_driver
xwwl3 SEL3 WWL_EN WWL3 VDD VDDH VLOW VSS wwl_driver
xrwl4 SEL4 RWL_EN RWL4 VDD VSS rwl_driver
xwwl4 SEL4 WWL_EN WWL4 VDD VDDH VLOW VSS wwl_driver
xrwl5 SEL5 RWL_EN RWL5 VDD VSS rwl_driver
xwwl5 SEL5 WWL_EN WWL5 VDD VDDH VLOW VSS wwl_driver
xrwl6 SEL6 RWL_EN RWL6 VDD VSS rwl_driver
xwwl6 SEL6 WWL_EN WWL6 VDD VDDH VLOW VSS wwl_driver
xrwl7 SEL7 RWL_EN RWL7 VDD VSS rwl_driver
xwwl7 SEL7 WWL_EN WWL7 VDD VDDH VLOW VSS wwl_driver
xrwl8 SEL8 RWL_EN RWL8 VDD VSS rwl_driver
xwwl8 SEL8 WWL_EN WWL8 VDD VDDH VLOW VSS wwl_driver
xrwl9 SEL9 RWL_EN RWL9 VDD VSS rwl_driver
xwwl9 SEL9 WWL_EN WWL9 VDD VDDH VLOW VSS wwl_driver
xrwl10 SEL10 RWL_EN RWL10 VDD VSS rwl_driver
xwwl10 SEL10 WWL_EN WWL10 VDD VDDH VLOW VSS wwl_driver
xrwl11 SEL11 RWL_EN RWL11 VDD VSS rwl_driver
xwwl11 SEL11 WWL_EN WWL11 VDD VDDH VLOW VSS wwl_driver
xrwl12 SEL12 RWL_EN RWL12 VDD VSS rwl_driver
xwwl12 SEL12 WWL_EN WWL12 VDD VDDH VLOW VSS wwl_driver
xrwl13 SEL13 RWL_EN RWL13 VDD VSS rwl_driver
xwwl13 SEL13 WWL_EN WWL13 VDD VDDH VLOW VSS wwl_driver
xrwl14 SEL14 RWL_EN RWL14 VDD VSS rwl_driver
xwwl14 SEL14 WWL_EN WWL14 VDD VDDH VLOW VSS wwl_driver
xrwl15 SEL15 RWL_EN RWL15 VDD VSS rwl_driver
xwwl15 SEL15 WWL_EN WWL15 VDD VDDH VLOW VSS wwl_driver

* TM is static and changes only with no access in progress, so it is not registered
xvlow TM VLOW VDD VDDH VNEG VSS vlow_switch

* ROW WIRE LOADS
* 16 columns at a 3 um pitch, 50 um of metal 2 at about 0.12 fF/um for each wordline
cwire_wwl0 WWL0 VSS 6f
cwire_rwl0 RWL0 VSS 6f
cwire_wwl1 WWL1 VSS 6f
cwire_rwl1 RWL1 VSS 6f
cwire_wwl2 WWL2 VSS 6f
cwire_rwl2 RWL2 VSS 6f
cwire_wwl3 WWL3 VSS 6f
cwire_rwl3 RWL3 VSS 6f
cwire_wwl4 WWL4 VSS 6f
cwire_rwl4 RWL4 VSS 6f
cwire_wwl5 WWL5 VSS 6f
cwire_rwl5 RWL5 VSS 6f
cwire_wwl6 WWL6 VSS 6f
cwire_rwl6 RWL6 VSS 6f
cwire_wwl7 WWL7 VSS 6f
cwire_rwl7 RWL7 VSS 6f
cwire_wwl8 WWL8 VSS 6f
cwire_rwl8 RWL8 VSS 6f
cwire_wwl9 WWL9 VSS 6f
cwire_rwl9 RWL9 VSS 6f
cwire_wwl10 WWL10 VSS 6f
cwire_rwl10 RWL10 VSS 6f
cwire_wwl11 WWL11 VSS 6f
cwire_rwl11 RWL11 VSS 6f
cwire_wwl12 WWL12 VSS 6f
cwire_rwl12 RWL12 VSS 6f
cwire_wwl13 WWL13 VSS 6f
cwire_rwl13 RWL13 VSS 6f
cwire_wwl14 WWL14 VSS 6f
cwire_rwl14 RWL14 VSS 6f
cwire_wwl15 WWL15 VSS 6f
cwire_rwl15 RWL15 VSS 6f

* COLUMNS
xcolumn0 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0
+ RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 PRE_b SAE data_b0
+ VREF DOUT0 VDD VNEG VSS column
xcolumn1 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0
+ RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 PRE_b SAE data_b1
+ VREF DOUT1 VDD VNEG VSS column
xcolumn2 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0
+ RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 PRE_b SAE data_b2
+ VREF DOUT2 VDD VNEG VSS column
xcolumn3 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0
+ RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 PRE_b SAE data_b3
+ VREF DOUT3 VDD VNEG VSS column
xcolumn4 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0
+ RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 PRE_b SAE data_b4
+ VREF DOUT4 VDD VNEG VSS column
xcolumn5 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0
+ RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 PRE_b SAE data_b5
+ VREF DOUT5 VDD VNEG VSS column
xcolumn6 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0
+ RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 PRE_b SAE data_b6
+ VREF DOUT6 VDD VNEG VSS column
xcolumn7 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0
+ RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 PRE_b SAE data_b7
+ VREF DOUT7 VDD VNEG VSS column
xcolumn8 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0
+ RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 PRE_b SAE data_b8
+ VREF DOUT8 VDD VNEG VSS column
xcolumn9 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0
+ RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 PRE_b SAE data_b9
+ VREF DOUT9 VDD VNEG VSS column
xcolumn10 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0
+ RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 PRE_b SAE
+ data_b10 VREF DOUT10 VDD VNEG VSS column
xcolumn11 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0
+ RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 PRE_b SAE
+ data_b11 VREF DOUT11 VDD VNEG VSS column
xcolumn12 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0
+ RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 PRE_b SAE
+ data_b12 VREF DOUT12 VDD VNEG VSS column
xcolumn13 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0
+ RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 PRE_b SAE
+ data_b13 VREF DOUT13 VDD VNEG VSS column
xcolumn14 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0
+ RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 PRE_b SAE
+ data_b14 VREF DOUT14 VDD VNEG VSS column
xcolumn15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0
+ RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 PRE_b SAE
+ data_b15 VREF DOUT15 VDD VNEG VSS column

* DECOUPLING
* MIM above the array and periphery. VDD holds within 20 mV from PRE_b release to SAE
xdecouple_vdd VDD VSS sky130_fd_pr__cap_mim_m3_1 W=100 L=100
xdecouple_vddh VDDH VSS sky130_fd_pr__cap_mim_m3_1 W=32 L=32
xdecouple_vneg VNEG VSS sky130_fd_pr__cap_mim_m3_1 W=32 L=32
xdecouple_vref VREF VSS sky130_fd_pr__cap_mim_m3_1 W=71 L=71
.ends phegainram
