* WRITE TRANSISTOR LEAKAGE AT 27 AND 70 C
.control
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
