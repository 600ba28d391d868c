* SLICE
* The periphery, column 0 and the fifteen other columns without their cells. Those columns
* carry the drawn slice's wires, so every line that crosses the slices couples to its
* neighbours as in the array, and VREF samples onto sixteen references. Cell loads on the
* wordlines are one device as wide as the fifteen it stands for. VREF has the macro's 12.8 pF
* of decoupling.
.include $ROOT/build/wires/column.spice
.include $ROOT/build/wires/rows.spice

* OTHER COLUMN
* Precharge, reference sampling, sense amplifier and write driver of a column, on the drawn
* slice's wires. Its data follows column 0's, so sixteen WBLs move together into their
* references. Its cells stay in the wordline loads below, so its RBL stays at VDD and it
* reads a 0. The data latch is left out: VREF does not see it.
.subckt other_column PRE_b SAE CLAMP_b DATA_b VREF VDD VNEG VSS
xwrite DATA_b WBL VDD VSS wbl_driver
xprecharge PRE_b CLAMP_b RBL VDD rbl_precharge
xreference PRE_b CLAMP_b VREF REF VDD VSS ref_sample
xsense SAE RBL REF ONE_b ZERO_b VDD VSS sense_amp
xwires RBL REF WBL DATA_b ONE_b ZERO_b PRE_b CLAMP_b SAE VREF VDD VNEG VSS column_wires
.ends other_column

.subckt slice CLK A0 A1 A2 A3 RE WE TM DIN0 DOUT0 VREF VDD VDDH VNEG VSS
xperiphery CLK A0 A1 A2 A3 RE WE TM DATA_CLOCK PRE_b SAE CLAMP_b
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ VREF VDD VDDH VNEG VSS periphery
xcolumn0 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ PRE_b SAE CLAMP_b DATA_CLOCK DIN0 VREF DOUT0 VDD VNEG VSS column

* OTHER COLUMNS
* One data register for all fifteen, from column 0's data pin
xdata DIN0 DATA_CLOCK other_data other_data_b VDD VSS register
xcolumn1 PRE_b SAE CLAMP_b other_data_b VREF VDD VNEG VSS other_column
xcolumn2 PRE_b SAE CLAMP_b other_data_b VREF VDD VNEG VSS other_column
xcolumn3 PRE_b SAE CLAMP_b other_data_b VREF VDD VNEG VSS other_column
xcolumn4 PRE_b SAE CLAMP_b other_data_b VREF VDD VNEG VSS other_column
xcolumn5 PRE_b SAE CLAMP_b other_data_b VREF VDD VNEG VSS other_column
xcolumn6 PRE_b SAE CLAMP_b other_data_b VREF VDD VNEG VSS other_column
xcolumn7 PRE_b SAE CLAMP_b other_data_b VREF VDD VNEG VSS other_column
xcolumn8 PRE_b SAE CLAMP_b other_data_b VREF VDD VNEG VSS other_column
xcolumn9 PRE_b SAE CLAMP_b other_data_b VREF VDD VNEG VSS other_column
xcolumn10 PRE_b SAE CLAMP_b other_data_b VREF VDD VNEG VSS other_column
xcolumn11 PRE_b SAE CLAMP_b other_data_b VREF VDD VNEG VSS other_column
xcolumn12 PRE_b SAE CLAMP_b other_data_b VREF VDD VNEG VSS other_column
xcolumn13 PRE_b SAE CLAMP_b other_data_b VREF VDD VNEG VSS other_column
xcolumn14 PRE_b SAE CLAMP_b other_data_b VREF VDD VNEG VSS other_column
xcolumn15 PRE_b SAE CLAMP_b other_data_b VREF VDD VNEG VSS other_column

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

* WORDLINE WIRES
* The other fifteen columns' share of every wordline's wire, coupled line to line as drawn
xrow_wires1 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDD VNEG VSS row_wires
xrow_wires2 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDD VNEG VSS row_wires
xrow_wires3 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDD VNEG VSS row_wires
xrow_wires4 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDD VNEG VSS row_wires
xrow_wires5 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDD VNEG VSS row_wires
xrow_wires6 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDD VNEG VSS row_wires
xrow_wires7 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDD VNEG VSS row_wires
xrow_wires8 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDD VNEG VSS row_wires
xrow_wires9 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDD VNEG VSS row_wires
xrow_wires10 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDD VNEG VSS row_wires
xrow_wires11 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDD VNEG VSS row_wires
xrow_wires12 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDD VNEG VSS row_wires
xrow_wires13 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDD VNEG VSS row_wires
xrow_wires14 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDD VNEG VSS row_wires
xrow_wires15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDD VNEG VSS row_wires

* CLOCK LOAD
* Clock pins of the other data registers, fourteen besides the one above
xclock_load_n VSS DATA_CLOCK VSS VSS sky130_fd_pr__nfet_01v8 W=11.76 L=0.15 nf=14 ad=3.4104 as=3.4104 pd=31.64 ps=31.64
xclock_load_p VDD DATA_CLOCK VDD VDD sky130_fd_pr__pfet_01v8 W=5.88 L=0.15 nf=14 ad=1.7052 as=1.7052 pd=19.88 ps=19.88

* WELL LOAD
* The write p-well junctions of the other fifteen columns on VNEG, as in the column
cwell_load VNEG VDD 1740f

.ends slice

* Column 0's data pin alone: the other fifteen columns take their data from it
xdrive_din0 source_din0 0 0 pins_source pins_source din0 sky130_fd_sc_hd__buf_2
xmacro clk a0 a1 a2 a3 re we tm din0 dout0 vref vdd vddh vneg 0 slice
cload0 dout0 0 10f
