* RBL SEARCH
* Column 0's RBL is held to LEVEL, VDD less the reference step plus SEARCH, by a bench switch
* while PRE_b is low, against the slice's own precharge to VDD, and floats with the slice's
* when PRE_b rises. The first three reads settle the latches and the VREF network from the
* operating point, and SEARCH stays at 0. After each later read SEARCH moves by that read's
* step, up if the sense amplifier read a 1 (RBL below the threshold) and down if it read a 0,
* so 8 reads bisect +-80 mV to 0.3 mV. A move is a charge pulse onto a 1 pF node in the clock's
* low phase, while the switch holds RBL to LEVEL. Bench stimulus, not a block of the macro.
Sprecharge xcolumn0.xslice.rbl level0 VDD PRE_b bench_switch
.model bench_switch sw vt=0.2 vh=0.02 ron=10 roff=1e12
Vwindow window 0 PULSE(0 1 21.65n 50p 50p 250p 5.5n)
Vstep step 0 PWL(0 40m
+ 22.4n 40m 22.5n 20m
+ 27.9n 20m 28n 10m
+ 33.4n 10m 33.5n 5m
+ 38.9n 5m 39n 2.5m
+ 44.4n 2.5m 44.5n 1.25m
+ 49.9n 1.25m 50n 0.625m
+ 55.4n 0.625m 55.5n 0.3125m)
Bsearch 0 search I = v(window) * v(step) * (v(low_zero) > v(low_one) ? 1 : -1) * 1p / 300p
Csearch search 0 1p
Rsearch search 0 1T
Blevel level0 0 V = {vdd-reference_step} + v(search)
.ic v(search)=0

* AMPLIFIER'S DECISION
* The strobe ends before the latch has regenerated at every corner, and DOUT keeps its last
* value where neither latch output falls past the data latch's threshold. So the amplifier
* decides by its outputs: the one that falls lower while SAE is high, held by a tracking
* node on each (10 ps), a 1 where ONE_b falls lower. Both go back to VDD in the clock's low
* phase, after SEARCH has moved.
Blow_one 0 low_one I = 10m * min(0, v(xcolumn0.ONE_b) - v(low_one)) + v(clear) * (v(VDD) - v(low_one))
Blow_zero 0 low_zero I = 10m * min(0, v(xcolumn0.ZERO_b) - v(low_zero)) + v(clear) * (v(VDD) - v(low_zero))
Clow_one low_one 0 100f
Clow_zero low_zero 0 100f
Vclear clear 0 PULSE(0 1 5.55n 50p 50p 300p 5.5n)

.control
* READS
* The input 0.2 ns before SAE reaches half VDD, the decision and DOUT0 as the clock falls.
* The offset is halfway between the highest input read as a 1 and the lowest read as a 0:
* the measured inputs, not SEARCH, since the VREF network still drifts by a few tenths of a
* millivolt a read. A read whose DOUT0 differs from the amplifier's decision was not captured.
let half = v(VDD)[0]/2
let n = 8
let one = vector(n)*0
let input = vector(n)*0
let highest_one = -1
let lowest_zero = 1
let uncaptured = 0
let uncaptured_input = 0
let k = 0
while k < n
  let pulse = k + 4
  meas tran strobe when v(SAE)=$&half rise=$&pulse
  let before = strobe - 0.2n
  let after = 1n + (k + 3)*5.5n + 4n
  meas tran rbl find v(xcolumn0.xslice.rbl) at=$&before
  meas tran ref find v(xcolumn0.xslice.ref) at=$&before
  meas tran least_one find v(low_one) at=$&after
  meas tran least_zero find v(low_zero) at=$&after
  meas tran dout find v(DOUT0) at=$&after
  let input[k] = rbl - ref
  let one[k] = least_zero gt least_one
  if one[k] gt 0.5 and input[k] gt highest_one
    let highest_one = input[k]
  end
  if one[k] lt 0.5 and input[k] lt lowest_zero
    let lowest_zero = input[k]
  end
  if (dout gt half) ne one[k]
    let uncaptured = uncaptured + 1
    if abs(input[k]) gt uncaptured_input
      let uncaptured_input = abs(input[k])
    end
  end
  let k = k + 1
end
let offset_mv = 500*(highest_one + lowest_zero)
let bracket_mv = 1000*(lowest_zero - highest_one)
let uncaptured_input_mv = 1000*uncaptured_input
let ones = mean(one)*n
if ones gt 0 and ones lt n
  echo "offset_mv = $&offset_mv"
  echo "offset: $&ones reads of 1 in $&n, the threshold within a bracket of $&bracket_mv mV"
else
  echo "offset: every read gave the same value, offset beyond +-80 mV, offset_mv not printed"
end
echo "uncaptured_reads = $&uncaptured"
echo "uncaptured_input_mv = $&uncaptured_input_mv"
.endc
