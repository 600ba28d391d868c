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
* draw the read current of the selected row and nothing while RWL idles at VDD. Every load
* here has the junctions of the separate devices it stands for, which the device-limit check
* needs
xwrite_load0 VSS WWL0 VSS VNEG sky130_fd_pr__nfet_g5v0d10v5 W=6.3 L=0.5 nf=15 ad=1.827 as=1.827 pd=21.3 ps=21.3
xread_load0 VDD VDD RWL0 VSS sky130_fd_pr__nfet_01v8_lvt W=6.3 L=0.15 nf=15 ad=1.827 as=1.827 pd=21.3 ps=21.3
xwrite_load1 VSS WWL1 VSS VNEG sky130_fd_pr__nfet_g5v0d10v5 W=6.3 L=0.5 nf=15 ad=1.827 as=1.827 pd=21.3 ps=21.3
xread_load1 VDD VDD RWL1 VSS sky130_fd_pr__nfet_01v8_lvt W=6.3 L=0.15 nf=15 ad=1.827 as=1.827 pd=21.3 ps=21.3
xwrite_load2 VSS WWL2 VSS VNEG sky130_fd_pr__nfet_g5v0d10v5 W=6.3 L=0.5 nf=15 ad=1.827 as=1.827 pd=21.3 ps=21.3
xread_load2 VDD VDD RWL2 VSS sky130_fd_pr__nfet_01v8_lvt W=6.3 L=0.15 nf=15 ad=1.827 as=1.827 pd=21.3 ps=21.3
xwrite_load3 VSS WWL3 VSS VNEG sky130_fd_pr__nfet_g5v0d10v5 W=6.3 L=0.5 nf=15 ad=1.827 as=1.827 pd=21.3 ps=21.3
xread_load3 VDD VDD RWL3 VSS sky130_fd_pr__nfet_01v8_lvt W=6.3 L=0.15 nf=15 ad=1.827 as=1.827 pd=21.3 ps=21.3
xwrite_load4 VSS WWL4 VSS VNEG sky130_fd_pr__nfet_g5v0d10v5 W=6.3 L=0.5 nf=15 ad=1.827 as=1.827 pd=21.3 ps=21.3
xread_load4 VDD VDD RWL4 VSS sky130_fd_pr__nfet_01v8_lvt W=6.3 L=0.15 nf=15 ad=1.827 as=1.827 pd=21.3 ps=21.3
xwrite_load5 VSS WWL5 VSS VNEG sky130_fd_pr__nfet_g5v0d10v5 W=6.3 L=0.5 nf=15 ad=1.827 as=1.827 pd=21.3 ps=21.3
xread_load5 VDD VDD RWL5 VSS sky130_fd_pr__nfet_01v8_lvt W=6.3 L=0.15 nf=15 ad=1.827 as=1.827 pd=21.3 ps=21.3
xwrite_load6 VSS WWL6 VSS VNEG sky130_fd_pr__nfet_g5v0d10v5 W=6.3 L=0.5 nf=15 ad=1.827 as=1.827 pd=21.3 ps=21.3
xread_load6 VDD VDD RWL6 VSS sky130_fd_pr__nfet_01v8_lvt W=6.3 L=0.15 nf=15 ad=1.827 as=1.827 pd=21.3 ps=21.3
xwrite_load7 VSS WWL7 VSS VNEG sky130_fd_pr__nfet_g5v0d10v5 W=6.3 L=0.5 nf=15 ad=1.827 as=1.827 pd=21.3 ps=21.3
xread_load7 VDD VDD RWL7 VSS sky130_fd_pr__nfet_01v8_lvt W=6.3 L=0.15 nf=15 ad=1.827 as=1.827 pd=21.3 ps=21.3
xwrite_load8 VSS WWL8 VSS VNEG sky130_fd_pr__nfet_g5v0d10v5 W=6.3 L=0.5 nf=15 ad=1.827 as=1.827 pd=21.3 ps=21.3
xread_load8 VDD VDD RWL8 VSS sky130_fd_pr__nfet_01v8_lvt W=6.3 L=0.15 nf=15 ad=1.827 as=1.827 pd=21.3 ps=21.3
xwrite_load9 VSS WWL9 VSS VNEG sky130_fd_pr__nfet_g5v0d10v5 W=6.3 L=0.5 nf=15 ad=1.827 as=1.827 pd=21.3 ps=21.3
xread_load9 VDD VDD RWL9 VSS sky130_fd_pr__nfet_01v8_lvt W=6.3 L=0.15 nf=15 ad=1.827 as=1.827 pd=21.3 ps=21.3
xwrite_load10 VSS WWL10 VSS VNEG sky130_fd_pr__nfet_g5v0d10v5 W=6.3 L=0.5 nf=15 ad=1.827 as=1.827 pd=21.3 ps=21.3
xread_load10 VDD VDD RWL10 VSS sky130_fd_pr__nfet_01v8_lvt W=6.3 L=0.15 nf=15 ad=1.827 as=1.827 pd=21.3 ps=21.3
xwrite_load11 VSS WWL11 VSS VNEG sky130_fd_pr__nfet_g5v0d10v5 W=6.3 L=0.5 nf=15 ad=1.827 as=1.827 pd=21.3 ps=21.3
xread_load11 VDD VDD RWL11 VSS sky130_fd_pr__nfet_01v8_lvt W=6.3 L=0.15 nf=15 ad=1.827 as=1.827 pd=21.3 ps=21.3
xwrite_load12 VSS WWL12 VSS VNEG sky130_fd_pr__nfet_g5v0d10v5 W=6.3 L=0.5 nf=15 ad=1.827 as=1.827 pd=21.3 ps=21.3
xread_load12 VDD VDD RWL12 VSS sky130_fd_pr__nfet_01v8_lvt W=6.3 L=0.15 nf=15 ad=1.827 as=1.827 pd=21.3 ps=21.3
xwrite_load13 VSS WWL13 VSS VNEG sky130_fd_pr__nfet_g5v0d10v5 W=6.3 L=0.5 nf=15 ad=1.827 as=1.827 pd=21.3 ps=21.3
xread_load13 VDD VDD RWL13 VSS sky130_fd_pr__nfet_01v8_lvt W=6.3 L=0.15 nf=15 ad=1.827 as=1.827 pd=21.3 ps=21.3
xwrite_load14 VSS WWL14 VSS VNEG sky130_fd_pr__nfet_g5v0d10v5 W=6.3 L=0.5 nf=15 ad=1.827 as=1.827 pd=21.3 ps=21.3
xread_load14 VDD VDD RWL14 VSS sky130_fd_pr__nfet_01v8_lvt W=6.3 L=0.15 nf=15 ad=1.827 as=1.827 pd=21.3 ps=21.3
xwrite_load15 VSS WWL15 VSS VNEG sky130_fd_pr__nfet_g5v0d10v5 W=6.3 L=0.5 nf=15 ad=1.827 as=1.827 pd=21.3 ps=21.3
xread_load15 VDD VDD RWL15 VSS sky130_fd_pr__nfet_01v8_lvt W=6.3 L=0.15 nf=15 ad=1.827 as=1.827 pd=21.3 ps=21.3

* CONTROL LOADS
* Fifteen columns' precharge and reference switches on PRE_b and CLAMP_b, sense enables on
* SAE, data register clock pins on DATA_CLOCK
xprecharge_load VDD PRE_b VDD VDD sky130_fd_pr__pfet_01v8 W=30 L=0.15 nf=30 ad=8.7 as=8.7 pd=77.4 ps=77.4
xclamp_load VDD CLAMP_b VDD VDD sky130_fd_pr__pfet_01v8 W=120 L=0.15 nf=30 ad=34.8 as=34.8 pd=257.4 ps=257.4
xsense_load_n VSS SAE VSS VSS sky130_fd_pr__nfet_01v8 W=30 L=0.15 nf=15 ad=8.7 as=8.7 pd=68.7 ps=68.7
xsense_load_p VDD SAE VDD VDD sky130_fd_pr__pfet_01v8 W=37.5 L=0.15 nf=60 ad=10.875 as=10.875 pd=109.8 ps=109.8
xclock_load_n VSS DATA_CLOCK VSS VSS sky130_fd_pr__nfet_01v8 W=12.6 L=0.15 nf=15 ad=3.654 as=3.654 pd=33.9 ps=33.9
xclock_load_p VDD DATA_CLOCK VDD VDD sky130_fd_pr__pfet_01v8 W=6.3 L=0.15 nf=15 ad=1.827 as=1.827 pd=21.3 ps=21.3

* WELL LOAD
* The write p-well junctions of the other fifteen columns on VNEG, as in the column
cwell_load VNEG VDD 1740f

* WIRE LOADS
* Fifteen times the slice's own wire on each line that crosses it, from the slice's
* extraction of 2026-12-23 (314.8 fF of wiring): 2.4 fF a write wordline, 2.48 fF a read
* wordline, 1.44 fF on PRE_b, 1.31 fF on CLAMP_b and 6.87 fF on SAE, every coupling lumped
* to VSS
cwire_wwl0 WWL0 VSS 36f
cwire_rwl0 RWL0 VSS 37.2f
cwire_wwl1 WWL1 VSS 36f
cwire_rwl1 RWL1 VSS 37.2f
cwire_wwl2 WWL2 VSS 36f
cwire_rwl2 RWL2 VSS 37.2f
cwire_wwl3 WWL3 VSS 36f
cwire_rwl3 RWL3 VSS 37.2f
cwire_wwl4 WWL4 VSS 36f
cwire_rwl4 RWL4 VSS 37.2f
cwire_wwl5 WWL5 VSS 36f
cwire_rwl5 RWL5 VSS 37.2f
cwire_wwl6 WWL6 VSS 36f
cwire_rwl6 RWL6 VSS 37.2f
cwire_wwl7 WWL7 VSS 36f
cwire_rwl7 RWL7 VSS 37.2f
cwire_wwl8 WWL8 VSS 36f
cwire_rwl8 RWL8 VSS 37.2f
cwire_wwl9 WWL9 VSS 36f
cwire_rwl9 RWL9 VSS 37.2f
cwire_wwl10 WWL10 VSS 36f
cwire_rwl10 RWL10 VSS 37.2f
cwire_wwl11 WWL11 VSS 36f
cwire_rwl11 RWL11 VSS 37.2f
cwire_wwl12 WWL12 VSS 36f
cwire_rwl12 RWL12 VSS 37.2f
cwire_wwl13 WWL13 VSS 36f
cwire_rwl13 RWL13 VSS 37.2f
cwire_wwl14 WWL14 VSS 36f
cwire_rwl14 RWL14 VSS 37.2f
cwire_wwl15 WWL15 VSS 36f
cwire_rwl15 RWL15 VSS 37.2f
cwire_precharge PRE_b VSS 21.6f
cwire_clamp CLAMP_b VSS 19.7f
cwire_sense SAE VSS 103f
.ends slice

* Column 0's data pin alone: the other fifteen DIN pins have no column behind them here
xdrive_din0 source_din0 0 0 pins_source pins_source din0 sky130_fd_sc_hd__buf_2
xmacro clk a0 a1 a2 a3 re we tm din0 dout0 vref vdd vddh vneg 0 slice
cload0 dout0 0 10f
