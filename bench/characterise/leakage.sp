write transistor leakage, SN at 1.6 V, WBL at 0 V
* $-names are filled in by scripts/characterise.tcl, ngspice expands no variables
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $CORNER
.include $ROOT/build/gain_cell.spice
.temp $TEMP
.param vdd=$VDD
* gmin far below the femtoampere currents measured here
.option gmin=1e-19 abstol=1e-21

* idle read port
vdd vdd 0 {vdd}

* gate and body at the VGS value, as in a hold with WBL at 0 V
vgate0 g0 0 0
vgate2 g2 0 -0.2
vgate4 g4 0 -0.4
vwbl wbl 0 0
xvgs0 g0 wbl vdd vdd g0 0 gain_cell
xvgs2 g2 wbl vdd vdd g2 0 gain_cell
xvgs4 g4 wbl vdd vdd g4 0 gain_cell

* test mode: gate at 0 V, body stays at -0.2 V
xtest g0 wbl vdd vdd g2 0 gain_cell

vsn0 xvgs0.sn 0 1.6
vsn2 xvgs2.sn 0 1.6
vsn4 xvgs4.sn 0 1.6
vsntest xtest.sn 0 1.6

.control
set num_threads=1
foreach celsius 27 70
  option temp=$celsius
  op
  let channel0 = abs(@m.xvgs0.xmw.msky130_fd_pr__nfet_g5v0d10v5[id])*1e15
  let channel2 = abs(@m.xvgs2.xmw.msky130_fd_pr__nfet_g5v0d10v5[id])*1e15
  let channel4 = abs(@m.xvgs4.xmw.msky130_fd_pr__nfet_g5v0d10v5[id])*1e15
  let channeltest = abs(@m.xtest.xmw.msky130_fd_pr__nfet_g5v0d10v5[id])*1e15
  let node0 = -i(vsn0)*1e15
  let node2 = -i(vsn2)*1e15
  let node4 = -i(vsn4)*1e15
  let nodetest = -i(vsntest)*1e15
  echo mw_vgs0_{$celsius}c_fa = $&channel0
  echo mw_vgs2_{$celsius}c_fa = $&channel2
  echo mw_vgs4_{$celsius}c_fa = $&channel4
  echo mw_test_{$celsius}c_fa = $&channeltest
  echo sn_vgs0_{$celsius}c_fa = $&node0
  echo sn_vgs2_{$celsius}c_fa = $&node2
  echo sn_vgs4_{$celsius}c_fa = $&node4
  echo sn_test_{$celsius}c_fa = $&nodetest
end
.endc
.end
