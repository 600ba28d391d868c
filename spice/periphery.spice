.subckt periphery CLK A0 A1 A2 A3 RE WE TM DATA_CLOCK PRE_b SAE CLAMP_b
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ VREF VDD VDDH VNEG VSS

* CLOCK
xclock CLK CLOCK VDD VSS clock_buffer

* INPUT REGISTERS
xaddress0 A0 CLOCK address0 address0_b VDD VSS register
xaddress1 A1 CLOCK address1 address1_b VDD VSS register
xaddress2 A2 CLOCK address2 address2_b VDD VSS register
xaddress3 A3 CLOCK address3 address3_b VDD VSS register
xread RE CLOCK read read_b VDD VSS register
xwrite WE CLOCK write write_b VDD VSS register

* DATA CLOCK
* The clock of the 16 data registers, in write and idle cycles only. One clock gate in place of
* a select mux in every column: 180 fewer transistors
xdata_clock CLOCK WE RE DATA_CLOCK VDD VSS clock_gate

* CONTROL
xtiming CLOCK read write PRE_b RWL_EN WWL_EN SAE CLAMP_b VDD VSS timing_control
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

* DECOUPLING
* MIM above the array and periphery, each sized by function runs at its worst corner
* VDD: step from PRE_b release to SAE 9.0 mV at ss with 4 pF, 8.3 mV with 20 pF, budget 20 mV
xdecouple_vdd VDD VSS sky130_fd_pr__cap_mim_m3_1 W=45 L=45
* VDDH: wordline dip 0.53 mV at ss with this 0.2 pF and with 2 pF, budget 20 mV
xdecouple_vddh VDDH VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10
* VNEG: write bump 18.9 mV at fs with this 56 um square, 19.6 mV with 52 um, budget 20 mV.
* Settling to 3 mV takes 4.9 ns of the 5 ns before the next edge, and grows with the square
xdecouple_vneg VNEG VSS sky130_fd_pr__cap_mim_m3_1 W=56 L=56
* VREF: 16 sampling switches opening at once step VREF, 9.8 mV at ff with this 80 um square,
* 11.1 mV with 75 um, budget 10 mV
xdecouple_vref VREF VSS sky130_fd_pr__cap_mim_m3_1 W=80 L=80
.ends periphery
