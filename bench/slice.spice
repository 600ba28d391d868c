* SLICE
* The periphery and column 0, with the load of the other fifteen columns on every line that
* crosses them. Each load is one device as wide as the fifteen it stands for. VREF samples
* onto column 0's reference alone, behind the macro's 12.8 pF of decoupling.
.subckt slice CLK A0 A1 A2 A3 RE WE TM DIN0 DOUT0 VREF VDD VDDH VNEG VSS
xperiphery CLK A0 A1 A2 A3 RE WE TM DATA_CLOCK PRE_b SAE CLAMP_b
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ VREF VDD VDDH VNEG VSS periphery
xcolumn0 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ PRE_b SAE CLAMP_b DATA_CLOCK DIN0 VREF DOUT0 VDD VNEG VSS column

* WORDLINE LOADS
* Fifteen MW gates on each WWL, and on each RWL fifteen MR holding a 1 with RBL at VDD, which
* draw the read current of the selected row and nothing while RWL idles at VDD
xwrite_load0 VSS WWL0 VSS VNEG sky130_fd_pr__nfet_g5v0d10v5 W=6.3 L=0.5 nf=15
xread_load0 VDD VDD RWL0 VSS sky130_fd_pr__nfet_01v8_lvt W=6.3 L=0.15 nf=15
xwrite_load1 VSS WWL1 VSS VNEG sky130_fd_pr__nfet_g5v0d10v5 W=6.3 L=0.5 nf=15
xread_load1 VDD VDD RWL1 VSS sky130_fd_pr__nfet_01v8_lvt W=6.3 L=0.15 nf=15
xwrite_load2 VSS WWL2 VSS VNEG sky130_fd_pr__nfet_g5v0d10v5 W=6.3 L=0.5 nf=15
xread_load2 VDD VDD RWL2 VSS sky130_fd_pr__nfet_01v8_lvt W=6.3 L=0.15 nf=15
xwrite_load3 VSS WWL3 VSS VNEG sky130_fd_pr__nfet_g5v0d10v5 W=6.3 L=0.5 nf=15
xread_load3 VDD VDD RWL3 VSS sky130_fd_pr__nfet_01v8_lvt W=6.3 L=0.15 nf=15
xwrite_load4 VSS WWL4 VSS VNEG sky130_fd_pr__nfet_g5v0d10v5 W=6.3 L=0.5 nf=15
xread_load4 VDD VDD RWL4 VSS sky130_fd_pr__nfet_01v8_lvt W=6.3 L=0.15 nf=15
xwrite_load5 VSS WWL5 VSS VNEG sky130_fd_pr__nfet_g5v0d10v5 W=6.3 L=0.5 nf=15
xread_load5 VDD VDD RWL5 VSS sky130_fd_pr__nfet_01v8_lvt W=6.3 L=0.15 nf=15
xwrite_load6 VSS WWL6 VSS VNEG sky130_fd_pr__nfet_g5v0d10v5 W=6.3 L=0.5 nf=15
xread_load6 VDD VDD RWL6 VSS sky130_fd_pr__nfet_01v8_lvt W=6.3 L=0.15 nf=15
xwrite_load7 VSS WWL7 VSS VNEG sky130_fd_pr__nfet_g5v0d10v5 W=6.3 L=0.5 nf=15
xread_load7 VDD VDD RWL7 VSS sky130_fd_pr__nfet_01v8_lvt W=6.3 L=0.15 nf=15
xwrite_load8 VSS WWL8 VSS VNEG sky130_fd_pr__nfet_g5v0d10v5 W=6.3 L=0.5 nf=15
xread_load8 VDD VDD RWL8 VSS sky130_fd_pr__nfet_01v8_lvt W=6.3 L=0.15 nf=15
xwrite_load9 VSS WWL9 VSS VNEG sky130_fd_pr__nfet_g5v0d10v5 W=6.3 L=0.5 nf=15
xread_load9 VDD VDD RWL9 VSS sky130_fd_pr__nfet_01v8_lvt W=6.3 L=0.15 nf=15
xwrite_load10 VSS WWL10 VSS VNEG sky130_fd_pr__nfet_g5v0d10v5 W=6.3 L=0.5 nf=15
xread_load10 VDD VDD RWL10 VSS sky130_fd_pr__nfet_01v8_lvt W=6.3 L=0.15 nf=15
xwrite_load11 VSS WWL11 VSS VNEG sky130_fd_pr__nfet_g5v0d10v5 W=6.3 L=0.5 nf=15
xread_load11 VDD VDD RWL11 VSS sky130_fd_pr__nfet_01v8_lvt W=6.3 L=0.15 nf=15
xwrite_load12 VSS WWL12 VSS VNEG sky130_fd_pr__nfet_g5v0d10v5 W=6.3 L=0.5 nf=15
xread_load12 VDD VDD RWL12 VSS sky130_fd_pr__nfet_01v8_lvt W=6.3 L=0.15 nf=15
xwrite_load13 VSS WWL13 VSS VNEG sky130_fd_pr__nfet_g5v0d10v5 W=6.3 L=0.5 nf=15
xread_load13 VDD VDD RWL13 VSS sky130_fd_pr__nfet_01v8_lvt W=6.3 L=0.15 nf=15
xwrite_load14 VSS WWL14 VSS VNEG sky130_fd_pr__nfet_g5v0d10v5 W=6.3 L=0.5 nf=15
xread_load14 VDD VDD RWL14 VSS sky130_fd_pr__nfet_01v8_lvt W=6.3 L=0.15 nf=15
xwrite_load15 VSS WWL15 VSS VNEG sky130_fd_pr__nfet_g5v0d10v5 W=6.3 L=0.5 nf=15
xread_load15 VDD VDD RWL15 VSS sky130_fd_pr__nfet_01v8_lvt W=6.3 L=0.15 nf=15

* CONTROL LOADS
* Fifteen columns' precharge and reference switches on PRE_b and CLAMP_b, sense enables on
* SAE, data register clock pins on DATA_CLOCK
xprecharge_load VDD PRE_b VDD VDD sky130_fd_pr__pfet_01v8 W=30 L=0.15 nf=30
xclamp_load VDD CLAMP_b VDD VDD sky130_fd_pr__pfet_01v8 W=120 L=0.15 nf=30
xsense_load_n VSS SAE VSS VSS sky130_fd_pr__nfet_01v8 W=30 L=0.15 nf=15
xsense_load_p VDD SAE VDD VDD sky130_fd_pr__pfet_01v8 W=37.5 L=0.15 nf=60
xclock_load_n VSS DATA_CLOCK VSS VSS sky130_fd_pr__nfet_01v8 W=6.3 L=0.15 nf=15
xclock_load_p VDD DATA_CLOCK VDD VDD sky130_fd_pr__pfet_01v8_hvt W=9.6 L=0.15 nf=15

* WELL LOAD
* The write p-well junctions of the other fifteen columns on VNEG, as in the column
cwell_load VNEG VDD 635f
.ends slice

* Column 0's data pin alone: the other fifteen DIN pins have no column behind them here
xdrive_din0 source_din0 0 0 pins_source pins_source din0 sky130_fd_sc_hd__buf_2
xmacro clk a0 a1 a2 a3 re we tm din0 dout0 vref vdd vddh vneg 0 slice
cload0 dout0 0 10f
