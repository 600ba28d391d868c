sense amplifier offset, 16 columns on the VREF network, column 0 stepped across its reference

* HOST SUPPLY
Vhost host 0 {vdd}
Rpackage host package 0.5
Lpackage package host_decap 1n
Chost host_decap 0 200p
Rgrid host_decap VDD 1
XCvdd VDD 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1

* VREF NETWORK
Vvref vref_host 0 {vdd-0.2}
XRvref vref_host VREF 0 sky130_fd_pr__res_high_po_0p69 l=1.0 mult=1 m=1
XCvref VREF 0 sky130_fd_pr__cap_mim_m3_1 W=70.6 L=70.6 MF=1 m=1

* CONTROL
* PRE_b low for 4 ns from the start of each 10 ns cycle, SAE high from 5.5 ns to 9.5 ns
Vpre pre_in 0 PULSE({vdd} 0 0 100p 100p 3.9n 10n)
Vsae sae_in 0 PULSE(0 {vdd} 5.5n 100p 100p 3.9n 10n)
Xbpre pre_in 0 0 VDD VDD PRE_b sky130_fd_sc_hd__buf_2
Xbsae sae_in 0 0 VDD VDD SAE sky130_fd_sc_hd__buf_2

* RBL LEVELS
* Column 0 precharges to VREF -50 mV in the first cycle, then 2 mV higher in each cycle.
* Columns 9 to 15 precharge to VDD - 0.4 V to load VREF as reads of 1 do, the others to VDD.
Vstep rbl_level0 0 PWL(
+ 0 {vdd-0.2-0.0500} 10.5n {vdd-0.2-0.0500} 10.6n {vdd-0.2-0.0480} 20.5n {vdd-0.2-0.0480}
+ 20.6n {vdd-0.2-0.0460} 30.5n {vdd-0.2-0.0460} 30.6n {vdd-0.2-0.0440} 40.5n {vdd-0.2-0.0440}
+ 40.6n {vdd-0.2-0.0420} 50.5n {vdd-0.2-0.0420} 50.6n {vdd-0.2-0.0400} 60.5n {vdd-0.2-0.0400}
+ 60.6n {vdd-0.2-0.0380} 70.5n {vdd-0.2-0.0380} 70.6n {vdd-0.2-0.0360} 80.5n {vdd-0.2-0.0360}
+ 80.6n {vdd-0.2-0.0340} 90.5n {vdd-0.2-0.0340} 90.6n {vdd-0.2-0.0320} 100.5n {vdd-0.2-0.0320}
+ 100.6n {vdd-0.2-0.0300} 110.5n {vdd-0.2-0.0300} 110.6n {vdd-0.2-0.0280} 120.5n {vdd-0.2-0.0280}
+ 120.6n {vdd-0.2-0.0260} 130.5n {vdd-0.2-0.0260} 130.6n {vdd-0.2-0.0240} 140.5n {vdd-0.2-0.0240}
+ 140.6n {vdd-0.2-0.0220} 150.5n {vdd-0.2-0.0220} 150.6n {vdd-0.2-0.0200} 160.5n {vdd-0.2-0.0200}
+ 160.6n {vdd-0.2-0.0180} 170.5n {vdd-0.2-0.0180} 170.6n {vdd-0.2-0.0160} 180.5n {vdd-0.2-0.0160}
+ 180.6n {vdd-0.2-0.0140} 190.5n {vdd-0.2-0.0140} 190.6n {vdd-0.2-0.0120} 200.5n {vdd-0.2-0.0120}
+ 200.6n {vdd-0.2-0.0100} 210.5n {vdd-0.2-0.0100} 210.6n {vdd-0.2-0.0080} 220.5n {vdd-0.2-0.0080}
+ 220.6n {vdd-0.2-0.0060} 230.5n {vdd-0.2-0.0060} 230.6n {vdd-0.2-0.0040} 240.5n {vdd-0.2-0.0040}
+ 240.6n {vdd-0.2-0.0020} 250.5n {vdd-0.2-0.0020} 250.6n {vdd-0.2+0.0000} 260.5n {vdd-0.2+0.0000}
+ 260.6n {vdd-0.2+0.0020} 270.5n {vdd-0.2+0.0020} 270.6n {vdd-0.2+0.0040} 280.5n {vdd-0.2+0.0040}
+ 280.6n {vdd-0.2+0.0060} 290.5n {vdd-0.2+0.0060} 290.6n {vdd-0.2+0.0080} 300.5n {vdd-0.2+0.0080}
+ 300.6n {vdd-0.2+0.0100} 310.5n {vdd-0.2+0.0100} 310.6n {vdd-0.2+0.0120} 320.5n {vdd-0.2+0.0120}
+ 320.6n {vdd-0.2+0.0140} 330.5n {vdd-0.2+0.0140} 330.6n {vdd-0.2+0.0160} 340.5n {vdd-0.2+0.0160}
+ 340.6n {vdd-0.2+0.0180} 350.5n {vdd-0.2+0.0180} 350.6n {vdd-0.2+0.0200} 360.5n {vdd-0.2+0.0200}
+ 360.6n {vdd-0.2+0.0220} 370.5n {vdd-0.2+0.0220} 370.6n {vdd-0.2+0.0240} 380.5n {vdd-0.2+0.0240}
+ 380.6n {vdd-0.2+0.0260} 390.5n {vdd-0.2+0.0260} 390.6n {vdd-0.2+0.0280} 400.5n {vdd-0.2+0.0280}
+ 400.6n {vdd-0.2+0.0300} 410.5n {vdd-0.2+0.0300} 410.6n {vdd-0.2+0.0320} 420.5n {vdd-0.2+0.0320}
+ 420.6n {vdd-0.2+0.0340} 430.5n {vdd-0.2+0.0340} 430.6n {vdd-0.2+0.0360} 440.5n {vdd-0.2+0.0360}
+ 440.6n {vdd-0.2+0.0380} 450.5n {vdd-0.2+0.0380} 450.6n {vdd-0.2+0.0400} 460.5n {vdd-0.2+0.0400}
+ 460.6n {vdd-0.2+0.0420} 470.5n {vdd-0.2+0.0420} 470.6n {vdd-0.2+0.0440} 480.5n {vdd-0.2+0.0440}
+ 480.6n {vdd-0.2+0.0460} 490.5n {vdd-0.2+0.0460} 490.6n {vdd-0.2+0.0480} 500.5n {vdd-0.2+0.0480}
+ 500.6n {vdd-0.2+0.0500}
+ )
Vones rbl_level_one 0 {vdd-0.4}

* COLUMNS
* Each RBL load is a MIM capacitor standing for the column's bitline (cells and wire, 25.2 fF).
Xprecharge0 PRE_b RBL0 rbl_level0 rbl_precharge
Xbitline0 RBL0 0 sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
Xreference0 PRE_b VREF REF0 VDD 0 ref_sample
Xsense0 SAE RBL0 REF0 ONE_b0 ZERO_b0 VDD 0 sense_amp
Xlatch0 ONE_b0 ZERO_b0 DOUT0 VDD 0 data_latch
Cdout0 DOUT0 0 10f
Xprecharge1 PRE_b RBL1 VDD rbl_precharge
Xbitline1 RBL1 0 sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
Xreference1 PRE_b VREF REF1 VDD 0 ref_sample
Xsense1 SAE RBL1 REF1 ONE_b1 ZERO_b1 VDD 0 sense_amp
Xlatch1 ONE_b1 ZERO_b1 DOUT1 VDD 0 data_latch
Cdout1 DOUT1 0 10f
Xprecharge2 PRE_b RBL2 VDD rbl_precharge
Xbitline2 RBL2 0 sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
Xreference2 PRE_b VREF REF2 VDD 0 ref_sample
Xsense2 SAE RBL2 REF2 ONE_b2 ZERO_b2 VDD 0 sense_amp
Xlatch2 ONE_b2 ZERO_b2 DOUT2 VDD 0 data_latch
Cdout2 DOUT2 0 10f
Xprecharge3 PRE_b RBL3 VDD rbl_precharge
Xbitline3 RBL3 0 sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
Xreference3 PRE_b VREF REF3 VDD 0 ref_sample
Xsense3 SAE RBL3 REF3 ONE_b3 ZERO_b3 VDD 0 sense_amp
Xlatch3 ONE_b3 ZERO_b3 DOUT3 VDD 0 data_latch
Cdout3 DOUT3 0 10f
Xprecharge4 PRE_b RBL4 VDD rbl_precharge
Xbitline4 RBL4 0 sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
Xreference4 PRE_b VREF REF4 VDD 0 ref_sample
Xsense4 SAE RBL4 REF4 ONE_b4 ZERO_b4 VDD 0 sense_amp
Xlatch4 ONE_b4 ZERO_b4 DOUT4 VDD 0 data_latch
Cdout4 DOUT4 0 10f
Xprecharge5 PRE_b RBL5 VDD rbl_precharge
Xbitline5 RBL5 0 sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
Xreference5 PRE_b VREF REF5 VDD 0 ref_sample
Xsense5 SAE RBL5 REF5 ONE_b5 ZERO_b5 VDD 0 sense_amp
Xlatch5 ONE_b5 ZERO_b5 DOUT5 VDD 0 data_latch
Cdout5 DOUT5 0 10f
Xprecharge6 PRE_b RBL6 VDD rbl_precharge
Xbitline6 RBL6 0 sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
Xreference6 PRE_b VREF REF6 VDD 0 ref_sample
Xsense6 SAE RBL6 REF6 ONE_b6 ZERO_b6 VDD 0 sense_amp
Xlatch6 ONE_b6 ZERO_b6 DOUT6 VDD 0 data_latch
Cdout6 DOUT6 0 10f
Xprecharge7 PRE_b RBL7 VDD rbl_precharge
Xbitline7 RBL7 0 sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
Xreference7 PRE_b VREF REF7 VDD 0 ref_sample
Xsense7 SAE RBL7 REF7 ONE_b7 ZERO_b7 VDD 0 sense_amp
Xlatch7 ONE_b7 ZERO_b7 DOUT7 VDD 0 data_latch
Cdout7 DOUT7 0 10f
Xprecharge8 PRE_b RBL8 VDD rbl_precharge
Xbitline8 RBL8 0 sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
Xreference8 PRE_b VREF REF8 VDD 0 ref_sample
Xsense8 SAE RBL8 REF8 ONE_b8 ZERO_b8 VDD 0 sense_amp
Xlatch8 ONE_b8 ZERO_b8 DOUT8 VDD 0 data_latch
Cdout8 DOUT8 0 10f
Xprecharge9 PRE_b RBL9 rbl_level_one rbl_precharge
Xbitline9 RBL9 0 sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
Xreference9 PRE_b VREF REF9 VDD 0 ref_sample
Xsense9 SAE RBL9 REF9 ONE_b9 ZERO_b9 VDD 0 sense_amp
Xlatch9 ONE_b9 ZERO_b9 DOUT9 VDD 0 data_latch
Cdout9 DOUT9 0 10f
Xprecharge10 PRE_b RBL10 rbl_level_one rbl_precharge
Xbitline10 RBL10 0 sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
Xreference10 PRE_b VREF REF10 VDD 0 ref_sample
Xsense10 SAE RBL10 REF10 ONE_b10 ZERO_b10 VDD 0 sense_amp
Xlatch10 ONE_b10 ZERO_b10 DOUT10 VDD 0 data_latch
Cdout10 DOUT10 0 10f
Xprecharge11 PRE_b RBL11 rbl_level_one rbl_precharge
Xbitline11 RBL11 0 sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
Xreference11 PRE_b VREF REF11 VDD 0 ref_sample
Xsense11 SAE RBL11 REF11 ONE_b11 ZERO_b11 VDD 0 sense_amp
Xlatch11 ONE_b11 ZERO_b11 DOUT11 VDD 0 data_latch
Cdout11 DOUT11 0 10f
Xprecharge12 PRE_b RBL12 rbl_level_one rbl_precharge
Xbitline12 RBL12 0 sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
Xreference12 PRE_b VREF REF12 VDD 0 ref_sample
Xsense12 SAE RBL12 REF12 ONE_b12 ZERO_b12 VDD 0 sense_amp
Xlatch12 ONE_b12 ZERO_b12 DOUT12 VDD 0 data_latch
Cdout12 DOUT12 0 10f
Xprecharge13 PRE_b RBL13 rbl_level_one rbl_precharge
Xbitline13 RBL13 0 sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
Xreference13 PRE_b VREF REF13 VDD 0 ref_sample
Xsense13 SAE RBL13 REF13 ONE_b13 ZERO_b13 VDD 0 sense_amp
Xlatch13 ONE_b13 ZERO_b13 DOUT13 VDD 0 data_latch
Cdout13 DOUT13 0 10f
Xprecharge14 PRE_b RBL14 rbl_level_one rbl_precharge
Xbitline14 RBL14 0 sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
Xreference14 PRE_b VREF REF14 VDD 0 ref_sample
Xsense14 SAE RBL14 REF14 ONE_b14 ZERO_b14 VDD 0 sense_amp
Xlatch14 ONE_b14 ZERO_b14 DOUT14 VDD 0 data_latch
Cdout14 DOUT14 0 10f
Xprecharge15 PRE_b RBL15 rbl_level_one rbl_precharge
Xbitline15 RBL15 0 sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
Xreference15 PRE_b VREF REF15 VDD 0 ref_sample
Xsense15 SAE RBL15 REF15 ONE_b15 ZERO_b15 VDD 0 sense_amp
Xlatch15 ONE_b15 ZERO_b15 DOUT15 VDD 0 data_latch
Cdout15 DOUT15 0 10f

.control
save v(VDD) v(SAE) v(RBL0) v(REF0) v(ONE_b0) v(ZERO_b0)
tran 50p 510n

* STROBES
* Sample the inputs 0.3 ns before SAE reaches half VDD and the decision 3 ns after it.
linearize v(VDD) v(SAE) v(RBL0) v(REF0) v(ONE_b0) v(ZERO_b0)
let half = v(VDD)[0]/2
meas tran strobe_first when v(SAE)=$&half rise=1
let dt = time[1] - time[0]
let n = 51
let input = vector(n)*0
let one = vector(n)*0
let k = 0
while k < n
  let before = floor((strobe_first + k*10n - 0.3n)/dt + 0.5)
  let after = floor((strobe_first + k*10n + 3n)/dt + 0.5)
  let input[k] = v(RBL0)[before] - v(REF0)[before]
  let one[k] = v(ONE_b0)[after] lt v(ZERO_b0)[after]
  let k = k + 1
end

* FLIP
* Reads of 1 must give way to reads of 0 as RBL0 rises. The offset is the midpoint between
* the last read of 1 and the first read of 0, which is the usual midpoint when the change is clean.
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
  echo "offset: no flip between -50 and +50 mV on column 0, offset_mv not printed"
end
.endc
.end
