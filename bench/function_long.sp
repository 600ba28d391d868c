function_long: both checkerboards in every word, test mode entered and left
.include $ROOT/bench/harness.spice
.include $ROOT/spice/column.spice
.include $ROOT/spice/phegainram.spice
.include $ROOT/build/vectors/function_long.spice
.save v(vdd) v(vneg) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+ v(xmacro.wwl0) v(xmacro.wwl1) v(xmacro.wwl2) v(xmacro.wwl3) v(xmacro.wwl4) v(xmacro.wwl5)
+ v(xmacro.wwl6) v(xmacro.wwl7) v(xmacro.wwl8) v(xmacro.wwl9) v(xmacro.wwl10) v(xmacro.wwl11)
+ v(xmacro.wwl12) v(xmacro.wwl13) v(xmacro.wwl14) v(xmacro.wwl15)
+ @m.xmacro.xvlow.xmvneg.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xmacro.xvlow.xmvss.msky130_fd_pr__nfet_g5v0d10v5[id]

.control
tran 0.5n $&t_stop
.endc

.include $ROOT/build/vectors/function_long.checks.spice

.control
let current_vneg = abs(@m.xmacro.xvlow.xmvneg.msky130_fd_pr__nfet_g5v0d10v5[id])
let current_vss = abs(@m.xmacro.xvlow.xmvss.msky130_fd_pr__nfet_g5v0d10v5[id])
let current_min = (current_vneg + current_vss - abs(current_vneg - current_vss)) / 2
let overlap = current_min gt 1e-6
let overlap_steps = mean(overlap) * length(overlap)
let errors = dout_errors + wwl_errors + overlap_steps
echo "dout_errors = $&dout_errors"
echo "wwl_errors = $&wwl_errors"
echo "overlap_steps = $&overlap_steps"
echo "errors = $&errors"
.endc
.end
