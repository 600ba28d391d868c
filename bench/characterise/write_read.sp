gain cell write and read on a 16-cell column
* $-names are filled in by scripts/characterise.tcl, ngspice expands no variables
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $CORNER
.include $ROOT/build/gain_cell.spice
.include $ROOT/build/wbl_driver.spice
.temp $TEMP
.param vdd=$VDD vddh=$VDDH vneg=$VNEG

* supplies
vdd vdd 0 {vdd}
vneg vneg 0 {vneg}
vss vss 0 0

* write bitline: driver, 15 fF wire, 16 cells
vdb db 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 22n 0 22.1n {vdd})
xdriver db wbl vdd vss wbl_driver
cwbl wbl 0 15f
xcell wwl wbl rwl rbl vneg vss gain_cell
x1 vneg wbl vdd rbl vneg vss gain_cell
x2 vneg wbl vdd rbl vneg vss gain_cell
x3 vneg wbl vdd rbl vneg vss gain_cell
x4 vneg wbl vdd rbl vneg vss gain_cell
x5 vneg wbl vdd rbl vneg vss gain_cell
x6 vneg wbl vdd rbl vneg vss gain_cell
x7 vneg wbl vdd rbl vneg vss gain_cell
x8 vneg wbl vdd rbl vneg vss gain_cell
x9 vneg wbl vdd rbl vneg vss gain_cell
x10 vneg wbl vdd rbl vneg vss gain_cell
x11 vneg wbl vdd rbl vneg vss gain_cell
x12 vneg wbl vdd rbl vneg vss gain_cell
x13 vneg wbl vdd rbl vneg vss gain_cell
x14 vneg wbl vdd rbl vneg vss gain_cell
x15 vneg wbl vdd rbl vneg vss gain_cell

* wordlines, 0.3 ns WWL and 0.2 ns RWL edges
* The 0.3 ns WWL fall is about the fastest a driver gives, and injects the most MW channel charge into SN(0).
vwwl wwl 0 pwl(0 {vneg} 6n {vneg} 6.3n {vddh} 10n {vddh} 10.3n {vneg} 26n {vneg} 26.3n {vddh} 30n {vddh} 30.3n {vneg})
vrwl rwl 0 pwl(0 {vdd} 15n {vdd} 15.2n 0 18n 0 18.2n {vdd} 35n {vdd} 35.2n 0 38n 0 38.2n {vdd})

* read bitline: precharge and 25 fF, about 30 fF with the 16 cells
vpre preb 0 pwl(0 0 14.8n 0 14.9n {vdd} 18.2n {vdd} 18.3n 0 34.8n 0 34.9n {vdd} 38.2n {vdd} 38.3n 0)
xpre rbl preb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
crbl rbl 0 25f

.control
set num_threads=1
save v(vdd) v(xcell.sn) v(rbl) v(wbl) v(wwl) v(rwl) i(vrwl) @m.xcell.xmr.msky130_fd_pr__nfet_01v8_lvt[vth]
tran 5p 42n

.endc

.include $ROOT/bench/measure/cell_write_read.spice
.end
