read: a 1 and then a 0 written into row 5 of the slice and read at once, RBL, reference and SAE written for the datasheet
* KLU, as in the retention bench
.option klu
.include $ROOT/bench/reference.spice
.include $ROOT/bench/harness.spice
.include $ROOT/spice/periphery.spice
.include $ROOT/spice/column.spice
.include $ROOT/bench/slice.spice
.include $ROOT/build/vectors/read_waveform.spice
.save v(vdd) v(vneg) v(xmacro.xperiphery.vlow) v(dout0) v(xmacro.sae) v(xmacro.xcolumn0.xslice.rbl) v(xmacro.xcolumn0.xslice.ref)
+ v(xmacro.wwl0) v(xmacro.wwl1) v(xmacro.wwl2) v(xmacro.wwl3) v(xmacro.wwl4) v(xmacro.wwl5)
+ v(xmacro.wwl6) v(xmacro.wwl7) v(xmacro.wwl8) v(xmacro.wwl9) v(xmacro.wwl10) v(xmacro.wwl11)
+ v(xmacro.wwl12) v(xmacro.wwl13) v(xmacro.wwl14) v(xmacro.wwl15)

.control
* Steps of at most 20 ps, the spacing of the written waveforms. With up to 0.1 ns the strobe
* came 70 ps later and the separation of a 1 was 27 mV larger.
tran 20p $&t_stop
.endc

.include $ROOT/build/vectors/read_waveform.checks.spice

.control
echo "errors = $&dout_errors"
echo "wwl_errors = $&wwl_errors"
.endc

.include $ROOT/bench/measure/read.spice

.control
* WAVEFORMS
* Each read from 0.5 ns before its clock edge at the source to 6 ns after, in seconds from
* the edge. linearize puts them on tran's 20 ps step, since ranges take indices, not times.
let sae_one_s = sae_one - read_edges[0]
echo "$&sae_one_s SAE" > sae.dat
let step = 20e-12
let first = floor((read_edges[0] - 0.5e-9) / step + 0.5)
let last = floor((read_edges[0] + 6e-9) / step + 0.5)
let origin = read_edges[0]
set first_one = "$&first"
set last_one = "$&last"
set origin_one = "$&origin"
let first = floor((read_edges[1] - 0.5e-9) / step + 0.5)
let last = floor((read_edges[1] + 6e-9) / step + 0.5)
let origin = read_edges[1]
set first_zero = "$&first"
set last_zero = "$&last"
set origin_zero = "$&origin"
linearize v(xmacro.xcolumn0.xslice.rbl) v(xmacro.xcolumn0.xslice.ref)
let bitline = v(xmacro.xcolumn0.xslice.rbl)
let reference = v(xmacro.xcolumn0.xslice.ref)
set source = $curplot
set wr_singlescale

setplot new
let read_time = {$source}.time[$first_one,$last_one] - $origin_one
let bitline = {$source}.bitline[$first_one,$last_one]
let reference = {$source}.reference[$first_one,$last_one]
setscale read_time
wrdata rbl_one.dat bitline
wrdata ref_one.dat reference

setplot new
let read_time = {$source}.time[$first_zero,$last_zero] - $origin_zero
let bitline = {$source}.bitline[$first_zero,$last_zero]
let reference = {$source}.reference[$first_zero,$last_zero]
setscale read_time
wrdata rbl_zero.dat bitline
wrdata ref_zero.dat reference
.endc
.end
