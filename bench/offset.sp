sense amplifier offset, 16 columns on the VREF network, column 0 stepped across its reference

* HOST SUPPLY
Vhost host 0 {vdd}
Rpackage host package 0.5
Lpackage package host_decap 1n
Chost host_decap 0 200p
Rgrid host_decap VDD 1
XCvdd VDD 0 sky130_fd_pr__cap_mim_m3_1 W=45 L=45 MF=1 m=1
Vvneg vneg_host 0 {vneg}
Rvneg vneg_host VNEG 100
XCvneg VNEG 0 sky130_fd_pr__cap_mim_m3_1 W=36 L=36 MF=1 m=1

* VREF NETWORK
Vvref vref_host 0 {vdd-0.2}
Rvref vref_host VREF 1k
XCvref VREF 0 sky130_fd_pr__cap_mim_m3_1 W=80 L=80 MF=1 m=1

* CONTROL
* 4 ns strobe cycles in the macro's order: the strong clamps let go at 0.6 ns, precharge at
* 1.6 ns, SAE from 2.1 ns to 3.1 ns, so the latch resets while RBL still floats, then clamp and
* precharge again from 3.8 ns
Vpins pins 0 {vdd}
Vclamp clamp_in 0 PULSE(0 {vdd} 0.6n 100p 100p 3.1n 4.0n)
Vpre pre_in 0 PULSE(0 {vdd} 1.6n 100p 100p 2.1n 4.0n)
Vsae sae_in 0 PULSE(0 {vdd} 2.1n 100p 100p 0.9n 4.0n)
Xbclamp clamp_in 0 0 pins pins CLAMP_b sky130_fd_sc_hd__buf_2
Xbpre pre_in 0 0 pins pins PRE_b sky130_fd_sc_hd__buf_2
Xbsae sae_in 0 0 pins pins SAE sky130_fd_sc_hd__buf_2

* COLUMN
* Every cell idle: read wordline at VDD, write wordline at VNEG, write bitline held by its driver
.subckt offset_column PRE_b SAE CLAMP_b LEVEL VREF DOUT VDD VNEG VSS
xcell0 VNEG WBL VDD RBL VNEG VSS gain_cell
xcell1 VNEG WBL VDD RBL VNEG VSS gain_cell
xcell2 VNEG WBL VDD RBL VNEG VSS gain_cell
xcell3 VNEG WBL VDD RBL VNEG VSS gain_cell
xcell4 VNEG WBL VDD RBL VNEG VSS gain_cell
xcell5 VNEG WBL VDD RBL VNEG VSS gain_cell
xcell6 VNEG WBL VDD RBL VNEG VSS gain_cell
xcell7 VNEG WBL VDD RBL VNEG VSS gain_cell
xcell8 VNEG WBL VDD RBL VNEG VSS gain_cell
xcell9 VNEG WBL VDD RBL VNEG VSS gain_cell
xcell10 VNEG WBL VDD RBL VNEG VSS gain_cell
xcell11 VNEG WBL VDD RBL VNEG VSS gain_cell
xcell12 VNEG WBL VDD RBL VNEG VSS gain_cell
xcell13 VNEG WBL VDD RBL VNEG VSS gain_cell
xcell14 VNEG WBL VDD RBL VNEG VSS gain_cell
xcell15 VNEG WBL VDD RBL VNEG VSS gain_cell
xwell VNEG VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=232.6 perim=136.4
xwrite VSS WBL VDD VSS wbl_driver
* Wires of the drawn slice, from its extraction of 2026-12-23: RBL 26.1 fF, REF 17.8 fF and
* WBL 22.5 fF, with 0.43 fF from WBL to RBL and 0.10 fF from WBL to REF, the rest to VSS
cwire_rbl RBL VSS 25.7f
cwire_ref REF VSS 17.7f
cwire_wbl WBL VSS 21.9f
ccouple_rbl WBL RBL 0.43f
ccouple_ref WBL REF 0.10f
xprecharge PRE_b CLAMP_b RBL LEVEL rbl_precharge
xreference PRE_b CLAMP_b VREF REF VDD VSS ref_sample
xsense SAE RBL REF ONE_b ZERO_b VDD VSS sense_amp
xlatch ONE_b ZERO_b DOUT VDD VSS data_latch
.ends offset_column

* RBL STEP
* Column 0 precharges its RBL from Vstep instead of VDD, so the level that each precharge phase
* leaves on RBL is the one the next strobe compares: VREF - 40 mV in the first cycle, then
* 4 mV higher in each cycle. The other 15 columns precharge from VDD.
Vstep level0 0 PWL(
+ 0 {vdd-0.2-0.0400} 4.2n {vdd-0.2-0.0400} 4.3n {vdd-0.2-0.0360}
+ 8.2n {vdd-0.2-0.0360} 8.3n {vdd-0.2-0.0320} 12.2n {vdd-0.2-0.0320} 12.3n {vdd-0.2-0.0280}
+ 16.2n {vdd-0.2-0.0280} 16.3n {vdd-0.2-0.0240} 20.2n {vdd-0.2-0.0240} 20.3n {vdd-0.2-0.0200}
+ 24.2n {vdd-0.2-0.0200} 24.3n {vdd-0.2-0.0160} 28.2n {vdd-0.2-0.0160} 28.3n {vdd-0.2-0.0120}
+ 32.2n {vdd-0.2-0.0120} 32.3n {vdd-0.2-0.0080} 36.2n {vdd-0.2-0.0080} 36.3n {vdd-0.2-0.0040}
+ 40.2n {vdd-0.2-0.0040} 40.3n {vdd-0.2+0.0000} 44.2n {vdd-0.2+0.0000} 44.3n {vdd-0.2+0.0040}
+ 48.2n {vdd-0.2+0.0040} 48.3n {vdd-0.2+0.0080} 52.2n {vdd-0.2+0.0080} 52.3n {vdd-0.2+0.0120}
+ 56.2n {vdd-0.2+0.0120} 56.3n {vdd-0.2+0.0160} 60.2n {vdd-0.2+0.0160} 60.3n {vdd-0.2+0.0200}
+ 64.2n {vdd-0.2+0.0200} 64.3n {vdd-0.2+0.0240} 68.2n {vdd-0.2+0.0240} 68.3n {vdd-0.2+0.0280}
+ 72.2n {vdd-0.2+0.0280} 72.3n {vdd-0.2+0.0320} 76.2n {vdd-0.2+0.0320} 76.3n {vdd-0.2+0.0360}
+ 80.2n {vdd-0.2+0.0360} 80.3n {vdd-0.2+0.0400}
+ )
xcolumn0 PRE_b SAE CLAMP_b level0 VREF DOUT0 VDD VNEG 0 offset_column
cdout0 DOUT0 0 10f
xcolumn1 PRE_b SAE CLAMP_b VDD VREF DOUT1 VDD VNEG 0 offset_column
cdout1 DOUT1 0 10f
xcolumn2 PRE_b SAE CLAMP_b VDD VREF DOUT2 VDD VNEG 0 offset_column
cdout2 DOUT2 0 10f
xcolumn3 PRE_b SAE CLAMP_b VDD VREF DOUT3 VDD VNEG 0 offset_column
cdout3 DOUT3 0 10f
xcolumn4 PRE_b SAE CLAMP_b VDD VREF DOUT4 VDD VNEG 0 offset_column
cdout4 DOUT4 0 10f
xcolumn5 PRE_b SAE CLAMP_b VDD VREF DOUT5 VDD VNEG 0 offset_column
cdout5 DOUT5 0 10f
xcolumn6 PRE_b SAE CLAMP_b VDD VREF DOUT6 VDD VNEG 0 offset_column
cdout6 DOUT6 0 10f
xcolumn7 PRE_b SAE CLAMP_b VDD VREF DOUT7 VDD VNEG 0 offset_column
cdout7 DOUT7 0 10f
xcolumn8 PRE_b SAE CLAMP_b VDD VREF DOUT8 VDD VNEG 0 offset_column
cdout8 DOUT8 0 10f
xcolumn9 PRE_b SAE CLAMP_b VDD VREF DOUT9 VDD VNEG 0 offset_column
cdout9 DOUT9 0 10f
xcolumn10 PRE_b SAE CLAMP_b VDD VREF DOUT10 VDD VNEG 0 offset_column
cdout10 DOUT10 0 10f
xcolumn11 PRE_b SAE CLAMP_b VDD VREF DOUT11 VDD VNEG 0 offset_column
cdout11 DOUT11 0 10f
xcolumn12 PRE_b SAE CLAMP_b VDD VREF DOUT12 VDD VNEG 0 offset_column
cdout12 DOUT12 0 10f
xcolumn13 PRE_b SAE CLAMP_b VDD VREF DOUT13 VDD VNEG 0 offset_column
cdout13 DOUT13 0 10f
xcolumn14 PRE_b SAE CLAMP_b VDD VREF DOUT14 VDD VNEG 0 offset_column
cdout14 DOUT14 0 10f
xcolumn15 PRE_b SAE CLAMP_b VDD VREF DOUT15 VDD VNEG 0 offset_column
cdout15 DOUT15 0 10f

.control
save v(VDD) v(SAE) v(xcolumn0.RBL) v(xcolumn0.REF) v(xcolumn0.ONE_b) v(xcolumn0.ZERO_b)
tran 50p 84.0n

* STROBES
* Sample the inputs 0.2 ns before SAE reaches half VDD and the decision 0.8 ns after it
linearize v(VDD) v(SAE) v(xcolumn0.RBL) v(xcolumn0.REF) v(xcolumn0.ONE_b) v(xcolumn0.ZERO_b)
let half = v(VDD)[0]/2
meas tran strobe_first when v(SAE)=$&half rise=1
let dt = time[1] - time[0]
let n = 21
let input = vector(n)*0
let one = vector(n)*0
let k = 0
while k < n
  let before = floor((strobe_first + k*4.0n - 0.2n)/dt + 0.5)
  let after = floor((strobe_first + k*4.0n + 0.8n)/dt + 0.5)
  let input[k] = v(xcolumn0.RBL)[before] - v(xcolumn0.REF)[before]
  let one[k] = v(xcolumn0.ONE_b)[after] lt v(xcolumn0.ZERO_b)[after]
  let k = k + 1
end

* FLIP
* Reads of 1 must give way to reads of 0 as RBL rises. The offset is the midpoint between
* the last read of 1 and the first read of 0.
let last_one = -1
let first_zero = -1
let changes = 0
let k = 0
while k < n
  if one[k] > 0.5
    let last_one = k
  else
    if first_zero < 0
      let first_zero = k
    end
  end
  if k > 0
    let changes = changes + abs(one[k] - one[k-1])
  end
  let k = k + 1
end
if last_one >= 0 and first_zero >= 0 and last_one < n - 1 and first_zero > 0
  let offset_mv = 500*(input[last_one] + input[first_zero])
  echo "offset_mv = $&offset_mv"
  echo "offset: $&changes decision changes across the range"
else
  echo "offset: no flip between -40 and +40 mV on column 0, offset_mv not printed"
end
.endc
.end
