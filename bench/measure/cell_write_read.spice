* WRITE AND READ LEVELS
.control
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
