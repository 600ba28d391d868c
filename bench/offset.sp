sense amplifier offset, sixteen extracted slices on the VREF network strobed by timing_control in reads, column 0 searched across its reference

.include $ROOT/bench/reference.spice

* HOST SUPPLY
Vhost host 0 {vdd}
Rpackage host package 0.5
Lpackage package host_decap 1n
Chost host_decap 0 200p
Rgrid host_decap VDD 1
XCvdd VDD 0 sky130_fd_pr__cap_mim_m3_1 W=45 L=45 MF=1 m=1
Vvneg vneg_host 0 {vneg}
Rvneg vneg_host VNEG 100
XCvneg VNEG 0 sky130_fd_pr__cap_mim_m3_1 W=56 L=56 MF=1 m=1

* VREF NETWORK
Vvref vref_host 0 {vdd-reference_step}
Rvref vref_host VREF 1k
XCvref VREF 0 sky130_fd_pr__cap_mim_m3_1 W=80 L=80 MF=1 m=1

* STROBE
* Reads every 5.5 ns with the clock high for 4 ns, which holds the strobe and DOUT at ss.
* The macro's clock buffer drives timing_control with a read registered and no write, and
* timing_control drives PRE_b, CLAMP_b and SAE of the sixteen columns, on their drawn wires, as
* in the macro. RWL_EN drives the sixteen read wordline drivers, every row unselected.
Vpins pins 0 {vdd}
Vclock clock_in 0 PULSE(0 {vdd} 1n 100p 100p 3.9n 5.5n)
xclock_pin clock_in 0 0 pins pins clock_pin sky130_fd_sc_hd__buf_2
xclock clock_pin CLOCK VDD 0 clock_buffer
xtiming CLOCK VDD 0 PRE_b RWL_EN WWL_EN SAE CLAMP_b VDD 0 timing_control
xrow0 0 RWL_EN idle_rwl0 VDD 0 rwl_driver
xrow1 0 RWL_EN idle_rwl1 VDD 0 rwl_driver
xrow2 0 RWL_EN idle_rwl2 VDD 0 rwl_driver
xrow3 0 RWL_EN idle_rwl3 VDD 0 rwl_driver
xrow4 0 RWL_EN idle_rwl4 VDD 0 rwl_driver
xrow5 0 RWL_EN idle_rwl5 VDD 0 rwl_driver
xrow6 0 RWL_EN idle_rwl6 VDD 0 rwl_driver
xrow7 0 RWL_EN idle_rwl7 VDD 0 rwl_driver
xrow8 0 RWL_EN idle_rwl8 VDD 0 rwl_driver
xrow9 0 RWL_EN idle_rwl9 VDD 0 rwl_driver
xrow10 0 RWL_EN idle_rwl10 VDD 0 rwl_driver
xrow11 0 RWL_EN idle_rwl11 VDD 0 rwl_driver
xrow12 0 RWL_EN idle_rwl12 VDD 0 rwl_driver
xrow13 0 RWL_EN idle_rwl13 VDD 0 rwl_driver
xrow14 0 RWL_EN idle_rwl14 VDD 0 rwl_driver
xrow15 0 RWL_EN idle_rwl15 VDD 0 rwl_driver

* COLUMN
* The drawn slice, as extracted, with its cells idle: read wordlines at VDD, write wordlines
* at VNEG, the write driver's input low so that WBL stays high. The data register is left out.
.subckt offset_column PRE_b SAE CLAMP_b VREF DOUT VDD VNEG VSS
xslice VNEG VNEG VNEG VNEG VNEG VNEG VNEG VNEG VNEG VNEG VNEG VNEG VNEG VNEG VNEG VNEG
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ PRE_b CLAMP_b SAE VSS VREF ONE_b ZERO_b VDD VNEG VSS column_slice
cwell VNEG VDD 116f
xlatch ONE_b ZERO_b DOUT VDD VSS data_latch
.ends offset_column

* RUN
* Ahead of the search's include, whose reads measure this run
.control
save v(VDD) v(SAE) v(DOUT0) v(search) v(low_one) v(low_zero) v(xcolumn0.xslice.rbl) v(xcolumn0.xslice.ref)
tran 50p 61.5n
.endc

* RBL SEARCH AND THE AMPLIFIER'S DECISION
.include $ROOT/bench/measure/offset.spice

xcolumn0 PRE_b SAE CLAMP_b VREF DOUT0 VDD VNEG 0 offset_column
cdout0 DOUT0 0 10f
xcolumn1 PRE_b SAE CLAMP_b VREF DOUT1 VDD VNEG 0 offset_column
cdout1 DOUT1 0 10f
xcolumn2 PRE_b SAE CLAMP_b VREF DOUT2 VDD VNEG 0 offset_column
cdout2 DOUT2 0 10f
xcolumn3 PRE_b SAE CLAMP_b VREF DOUT3 VDD VNEG 0 offset_column
cdout3 DOUT3 0 10f
xcolumn4 PRE_b SAE CLAMP_b VREF DOUT4 VDD VNEG 0 offset_column
cdout4 DOUT4 0 10f
xcolumn5 PRE_b SAE CLAMP_b VREF DOUT5 VDD VNEG 0 offset_column
cdout5 DOUT5 0 10f
xcolumn6 PRE_b SAE CLAMP_b VREF DOUT6 VDD VNEG 0 offset_column
cdout6 DOUT6 0 10f
xcolumn7 PRE_b SAE CLAMP_b VREF DOUT7 VDD VNEG 0 offset_column
cdout7 DOUT7 0 10f
xcolumn8 PRE_b SAE CLAMP_b VREF DOUT8 VDD VNEG 0 offset_column
cdout8 DOUT8 0 10f
xcolumn9 PRE_b SAE CLAMP_b VREF DOUT9 VDD VNEG 0 offset_column
cdout9 DOUT9 0 10f
xcolumn10 PRE_b SAE CLAMP_b VREF DOUT10 VDD VNEG 0 offset_column
cdout10 DOUT10 0 10f
xcolumn11 PRE_b SAE CLAMP_b VREF DOUT11 VDD VNEG 0 offset_column
cdout11 DOUT11 0 10f
xcolumn12 PRE_b SAE CLAMP_b VREF DOUT12 VDD VNEG 0 offset_column
cdout12 DOUT12 0 10f
xcolumn13 PRE_b SAE CLAMP_b VREF DOUT13 VDD VNEG 0 offset_column
cdout13 DOUT13 0 10f
xcolumn14 PRE_b SAE CLAMP_b VREF DOUT14 VDD VNEG 0 offset_column
cdout14 DOUT14 0 10f
xcolumn15 PRE_b SAE CLAMP_b VREF DOUT15 VDD VNEG 0 offset_column
cdout15 DOUT15 0 10f

.end
