sense amplifier offset, sixteen extracted slices on the VREF network strobed by timing_control in reads, column 0 searched across its reference

* HOST SUPPLY
Vhost host 0 {vdd}
Rpackage host package 0.5
Lpackage package host_decap 1n
Chost host_decap 0 200p
Rgrid host_decap VDD 1
XCvdd VDD 0 sky130_fd_pr__cap_mim_m3_1 W=45 L=45 MF=1 m=1
Vvneg vneg_host 0 {vneg}
Rvneg vneg_host VNEG 100
XCvneg VNEG 0 sky130_fd_pr__cap_mim_m3_1 W=56 L=56 MF=1 m=1

* VREF NETWORK
Vvref vref_host 0 {vdd-0.2}
Rvref vref_host VREF 1k
XCvref VREF 0 sky130_fd_pr__cap_mim_m3_1 W=80 L=80 MF=1 m=1

* STROBE
* Reads every 5.5 ns with the clock high for 4 ns, which holds the strobe and DOUT at ss.
* The macro's clock buffer drives timing_control with a read registered and no write, and
* timing_control drives PRE_b, CLAMP_b and SAE of the sixteen columns, on their drawn wires, as
* in the macro. RWL_EN drives the sixteen read wordline drivers, every row unselected.
Vpins pins 0 {vdd}
Vclock clock_in 0 PULSE(0 {vdd} 1n 100p 100p 3.9n 5.5n)
xclock_pin clock_in 0 0 pins pins clock_pin sky130_fd_sc_hd__buf_2
xclock clock_pin 0 0 VDD VDD CLOCK sky130_fd_sc_hd__clkbuf_8
xtiming CLOCK VDD 0 PRE_b RWL_EN WWL_EN SAE CLAMP_b VDD 0 timing_control
xrow0 0 RWL_EN idle_rwl0 VDD 0 rwl_driver
xrow1 0 RWL_EN idle_rwl1 VDD 0 rwl_driver
xrow2 0 RWL_EN idle_rwl2 VDD 0 rwl_driver
xrow3 0 RWL_EN idle_rwl3 VDD 0 rwl_driver
xrow4 0 RWL_EN idle_rwl4 VDD 0 rwl_driver
xrow5 0 RWL_EN idle_rwl5 VDD 0 rwl_driver
xrow6 0 RWL_EN idle_rwl6 VDD 0 rwl_driver
xrow7 0 RWL_EN idle_rwl7 VDD 0 rwl_driver
xrow8 0 RWL_EN idle_rwl8 VDD 0 rwl_driver
xrow9 0 RWL_EN idle_rwl9 VDD 0 rwl_driver
xrow10 0 RWL_EN idle_rwl10 VDD 0 rwl_driver
xrow11 0 RWL_EN idle_rwl11 VDD 0 rwl_driver
xrow12 0 RWL_EN idle_rwl12 VDD 0 rwl_driver
xrow13 0 RWL_EN idle_rwl13 VDD 0 rwl_driver
xrow14 0 RWL_EN idle_rwl14 VDD 0 rwl_driver
xrow15 0 RWL_EN idle_rwl15 VDD 0 rwl_driver

* COLUMN
* The drawn slice, as extracted, with its cells idle: read wordlines at VDD, write wordlines
* at VNEG, the write driver's input low so that WBL stays high. The data register is left out.
.subckt offset_column PRE_b SAE CLAMP_b VREF DOUT VDD VNEG VSS
xslice VNEG VNEG VNEG VNEG VNEG VNEG VNEG VNEG VNEG VNEG VNEG VNEG VNEG VNEG VNEG VNEG
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ PRE_b CLAMP_b SAE VSS VREF ONE_b ZERO_b VDD VNEG VSS column_slice
cwell VNEG VDD 116f
xlatch ONE_b ZERO_b DOUT VDD VSS data_latch
.ends offset_column

* RBL SEARCH
* Column 0's RBL is held to LEVEL, VDD - 0.2 V + SEARCH, by a bench switch while PRE_b is
* low, against the slice's own precharge to VDD, and floats with the slice's when PRE_b
* rises. The first three reads settle the latches and the VREF network from the operating
* point, and SEARCH stays at 0. After each later read SEARCH moves by that read's step, up if
* the sense amplifier read a 1 (RBL below the threshold) and down if it read a 0, so 7 reads
* bisect +-40 mV to 0.3 mV. A move is a charge pulse onto a 1 pF node in the clock's low
* phase, while the switch holds RBL to LEVEL. Bench stimulus, not a block of the macro.
Sprecharge xcolumn0.xslice.rbl level0 VDD PRE_b bench_switch
.model bench_switch sw vt=0.2 vh=0.02 ron=10 roff=1e12
Vwindow window 0 PULSE(0 1 21.65n 50p 50p 250p 5.5n)
Vstep step 0 PWL(0 20m
+ 22.4n 20m 22.5n 10m
+ 27.9n 10m 28n 5m
+ 33.4n 5m 33.5n 2.5m
+ 38.9n 2.5m 39n 1.25m
+ 44.4n 1.25m 44.5n 0.625m
+ 49.9n 0.625m 50n 0.3125m)
Bsearch 0 search I = v(window) * v(step) * (v(low_zero) > v(low_one) ? 1 : -1) * 1p / 300p
Csearch search 0 1p
Rsearch search 0 1T
Blevel level0 0 V = {vdd-0.2} + v(search)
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
xcolumn0 PRE_b SAE CLAMP_b VREF DOUT0 VDD VNEG 0 offset_column
cdout0 DOUT0 0 10f
xcolumn1 PRE_b SAE CLAMP_b VREF DOUT1 VDD VNEG 0 offset_column
cdout1 DOUT1 0 10f
xcolumn2 PRE_b SAE CLAMP_b VREF DOUT2 VDD VNEG 0 offset_column
cdout2 DOUT2 0 10f
xcolumn3 PRE_b SAE CLAMP_b VREF DOUT3 VDD VNEG 0 offset_column
cdout3 DOUT3 0 10f
xcolumn4 PRE_b SAE CLAMP_b VREF DOUT4 VDD VNEG 0 offset_column
cdout4 DOUT4 0 10f
xcolumn5 PRE_b SAE CLAMP_b VREF DOUT5 VDD VNEG 0 offset_column
cdout5 DOUT5 0 10f
xcolumn6 PRE_b SAE CLAMP_b VREF DOUT6 VDD VNEG 0 offset_column
cdout6 DOUT6 0 10f
xcolumn7 PRE_b SAE CLAMP_b VREF DOUT7 VDD VNEG 0 offset_column
cdout7 DOUT7 0 10f
xcolumn8 PRE_b SAE CLAMP_b VREF DOUT8 VDD VNEG 0 offset_column
cdout8 DOUT8 0 10f
xcolumn9 PRE_b SAE CLAMP_b VREF DOUT9 VDD VNEG 0 offset_column
cdout9 DOUT9 0 10f
xcolumn10 PRE_b SAE CLAMP_b VREF DOUT10 VDD VNEG 0 offset_column
cdout10 DOUT10 0 10f
xcolumn11 PRE_b SAE CLAMP_b VREF DOUT11 VDD VNEG 0 offset_column
cdout11 DOUT11 0 10f
xcolumn12 PRE_b SAE CLAMP_b VREF DOUT12 VDD VNEG 0 offset_column
cdout12 DOUT12 0 10f
xcolumn13 PRE_b SAE CLAMP_b VREF DOUT13 VDD VNEG 0 offset_column
cdout13 DOUT13 0 10f
xcolumn14 PRE_b SAE CLAMP_b VREF DOUT14 VDD VNEG 0 offset_column
cdout14 DOUT14 0 10f
xcolumn15 PRE_b SAE CLAMP_b VREF DOUT15 VDD VNEG 0 offset_column
cdout15 DOUT15 0 10f

.control
save v(VDD) v(SAE) v(DOUT0) v(search) v(low_one) v(low_zero) v(xcolumn0.xslice.rbl) v(xcolumn0.xslice.ref)
tran 50p 56n

* READS
* The input 0.2 ns before SAE reaches half VDD, the decision and DOUT0 as the clock falls.
* The offset is halfway between the highest input read as a 1 and the lowest read as a 0:
* the measured inputs, not SEARCH, since the VREF network still drifts by a few tenths of a
* millivolt a read. A read whose DOUT0 differs from the amplifier's decision was not captured.
let half = v(VDD)[0]/2
let n = 7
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
  echo "offset: every read gave the same value, offset beyond +-40 mV, offset_mv not printed"
end
echo "uncaptured_reads = $&uncaptured"
echo "uncaptured_input_mv = $&uncaptured_input_mv"
.endc
.end
