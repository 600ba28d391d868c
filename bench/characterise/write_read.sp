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

* levels
meas tran vdd_level find v(vdd) at=1n
meas tran vddh_level find v(wwl) at=8n
let v10 = 0.1*vdd_level
let v50 = 0.5*vdd_level
let v90 = 0.9*vdd_level
let wwl50 = 0.5*vddh_level

* write 1
meas tran sn1_write find v(xcell.sn) at=14n
meas tran t_write trig v(wwl) val=$&wwl50 rise=1 targ v(xcell.sn) val=$&v90 rise=1

* read 1, from RWL at half swing
meas tran sn1_read min v(xcell.sn) from=15.2n to=16.4n
meas tran vth_read find @m.xcell.xmr.msky130_fd_pr__nfet_01v8_lvt[vth] at=15.6n
meas tran t_rwl when v(rwl)=$&v50 fall=1
let t_strobe = t_rwl + 1.2e-9
meas tran rbl_start find v(rbl) when v(rwl)=$&v50 fall=1
meas tran rbl1_strobe find v(rbl) at=$&t_strobe
meas tran i_read max i(vrwl) from=15n to=18n
let rbl_300mv = rbl_start - 0.3
meas tran t_300mv trig v(rwl) val=$&v50 fall=1 targ v(rbl) val=$&rbl_300mv fall=1

* write 0 and read 0
meas tran sn0_write find v(xcell.sn) at=34n
meas tran sn0_low min v(xcell.sn) from=26n to=42n
meas tran rbl0_start find v(rbl) when v(rwl)=$&v50 fall=2
meas tran t_rwl0 when v(rwl)=$&v50 fall=2
let t_strobe0 = t_rwl0 + 1.2e-9
meas tran rbl0_strobe find v(rbl) at=$&t_strobe0

* write bitline edges, 10 to 90 %
meas tran wbl_rise trig v(wbl) val=$&v10 rise=1 targ v(wbl) val=$&v90 rise=1
meas tran wbl_fall trig v(wbl) val=$&v90 fall=1 td=20n targ v(wbl) val=$&v10 fall=1 td=20n

let overdrive = sn1_read - vth_read
let rbl1_drop = (rbl_start - rbl1_strobe)*1000
let rbl0_drop = (rbl0_start - rbl0_strobe)*1000
let i_read_ua = i_read*1e6
let t_write_ns = t_write*1e9
let t_300mv_ps = t_300mv*1e12
let wbl_rise_ns = wbl_rise*1e9
let wbl_fall_ns = wbl_fall*1e9
echo sn1_write_v = $&sn1_write
echo sn1_read_v = $&sn1_read
echo mr_vth_v = $&vth_read
echo read_overdrive_v = $&overdrive
echo read_current_ua = $&i_read_ua
echo rbl1_drop_mv = $&rbl1_drop
echo rbl1_300mv_ps = $&t_300mv_ps
echo rbl0_drop_mv = $&rbl0_drop
echo sn0_write_v = $&sn0_write
echo sn0_low_v = $&sn0_low
echo write_time_ns = $&t_write_ns
echo wbl_rise_ns = $&wbl_rise_ns
echo wbl_fall_ns = $&wbl_fall_ns
.endc
.end
