function bench measurements on driven probes, the later candidate worst
* Expected: VDD peak 1.83 V, VDD step 12 mV (read at 90n); VDDH dip 55 mV (the test-mode write
* at 110n); VNEG bump 22 mV (write at 80n), allowance 20 mV, settling 2.4 to 2.5 ns (write at
* 140n, to the last step more than 3 mV off); VLOW bump 35 mV; VREF error 9.5 mV (column 3,
* read at 120n), VREF net 6.5 mV (read at 120n), injection mismatch 8 mV; least SN -0.093 V
* (column 10 row 9); MR gate to drain 1.93 V (column 12 row 2); VNEG 2 uA, VDDH 5 uA; VNEG
* 0.54 pC at entry and 0.34 pC at exit, VDDH 0.7 pC and 0.3 pC.
* Reads at 90n, 100n, 120n and 150n: PRE_b released 0.55 ns and SAE 1.55 ns after each edge.
* Writes of rows 0, 9, 9 and 2 at 70n, 80n, 110n and 140n; TM from 105n to 135n. Each bench
* figure has a decoy outside its window: VDD at 45n, before PRE_b's release at 120.2n and
* before SAE's fall at 152.2n; VDDH at 86n; VNEG and VLOW in the test-mode write; a storage
* node before its row's first write (column 4 row 2) and in a row never written (column 0
* row 5). Column 10 row 9 dips between its row's two writes.
* The host's reference step, as the benches give it
.csparam reference_step = 0.2
.include measure_slice.spice

* SUPPLIES
vvdd vdd 0 PWL(0 1.8 44.9n 1.8 45n 1.85 45.1n 1.8 90.8n 1.8 91n 1.788 91.2n 1.8
+ 94.9n 1.8 95n 1.83 95.1n 1.8 120.1n 1.8 120.2n 1.78 120.3n 1.8 120.9n 1.8 121n 1.793 121.1n 1.8
+ 150.9n 1.8 151n 1.791 151.1n 1.8 152.1n 1.8 152.2n 1.77 152.3n 1.8)
vsupply_vddh vddh 0 PWL(0 3.3 71n 3.3 72n 3.26 73n 3.3 80.5n 3.3 81n 3.275 81.5n 3.3
+ 85.5n 3.3 86n 3.22 86.5n 3.3 111n 3.3 112n 3.245 113n 3.3 130n 3.3 130.1n 3.29
+ 141n 3.29 142n 3.26 143n 3.29)
vsupply_vneg vneg 0 PWL(0 -0.2 70.5n -0.2 71n -0.185 74n -0.19 75.3n -0.19 76.3n -0.2
+ 80.5n -0.2 81n -0.178 84n -0.19 85.8n -0.19 86.8n -0.2
+ 110.5n -0.2 111n -0.16 114n -0.19 119n -0.19 119.1n -0.2
+ 140.5n -0.2 141n -0.182 144n -0.19 146.8n -0.19 147.8n -0.2)
vvlow xmacro.xperiphery.vlow 0 PWL(0 -0.2 70.5n -0.2 71n -0.17 72n -0.2 80.5n -0.2 81n -0.175
+ 82n -0.2 105n -0.2 107n 0 135n 0 137n -0.2 140.5n -0.2 141n -0.165 142n -0.2)
vvref vref 0 PWL(0 1.6 89n 1.6 89.1n 1.604 92n 1.604 92.1n 1.6 99n 1.6 99.1n 1.601 102n 1.601
+ 102.1n 1.6 119n 1.6 119.1n 1.5935 122n 1.5935 122.1n 1.6 149n 1.6 149.1n 1.603 152n 1.603 152.1n 1.6)

* SUPPLY CURRENTS
* Out of the VNEG pin and into the VDDH pin, with pulses after each test-mode change
iload_vneg 0 vneg PWL(0 50u 54.9n 50u 55n 2u 105n 2u 105.1n 102u 110n 102u 110.1n 2u
+ 135n 2u 135.1n 62u 140n 62u 140.1n 2u)
iload_vddh vddh 0 PWL(0 80u 54.9n 80u 55n 5u 105n 5u 105.1n 205u 108n 205u 108.1n 5u
+ 135n 5u 135.1n 105u 137n 105u 137.1n 5u)

* TIMING
vpre xmacro.pre_b 0 PWL(0 0 90.5n 0 90.6n 1.8 94n 1.8 94.1n 0 100.5n 0 100.6n 1.8 104n 1.8 104.1n 0
+ 120.5n 0 120.6n 1.8 124n 1.8 124.1n 0 150.5n 0 150.6n 1.8 154n 1.8 154.1n 0)
vsae xmacro.sae 0 PWL(0 0 91.5n 0 91.6n 1.8 92.5n 1.8 92.6n 0 101.5n 0 101.6n 1.8 102.5n 1.8 102.6n 0
+ 121.5n 0 121.6n 1.8 122.5n 1.8 122.6n 0 151.5n 0 151.6n 1.8 152.5n 1.8 152.6n 0)

* COLUMNS
* Bitlines at VDD, references on VREF and storage nodes at 1 V, except those named
vbitline5 bitline5 0 PWL(0 1.8 89n 1.8 89.1n 1.807 92n 1.807 92.1n 1.8)
vbitline7 bitline7 0 PWL(0 1.8 149n 1.8 149.1n 1.795 152n 1.795 152.1n 1.8)
vbitline12 bitline12 0 PWL(0 1.8 144.9n 1.8 145n 1.98 145.1n 1.8)
vreference3 reference3 0 PWL(0 1.6 119n 1.6 119.1n 1.5905 122n 1.5905 122.1n 1.6)
vreference5 reference5 0 PWL(0 1.6 89n 1.6 89.1n 1.606 92n 1.606 92.1n 1.6)
vreference10 reference10 0 PWL(0 1.6 99n 1.6 99.1n 1.609 102n 1.609 102.1n 1.6)
vcell_rest cell_rest 0 1
vcell_unwritten cell_unwritten 0 -0.5
vcell_shallow cell_shallow 0 PWL(0 1 99n 1 100n -0.06 101n 1)
vcell_early cell_early 0 PWL(0 1 99n 1 100n -0.3 101n 1)
vcell_dip cell_dip 0 PWL(0 1 99n 1 100n -0.093 101n 1)
vcell_stress cell_stress 0 PWL(0 1 140.5n 1 141n 0.05)
xmacro.xcolumn0.xslice vdd vref cell_rest cell_rest cell_rest cell_rest cell_rest cell_unwritten
+ cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest measure_slice
xmacro.xcolumn1.xslice vdd vref cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest
+ cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest measure_slice
xmacro.xcolumn2.xslice vdd vref cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest
+ cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest measure_slice
xmacro.xcolumn3.xslice vdd reference3 cell_shallow cell_rest cell_rest cell_rest cell_rest cell_rest
+ cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest measure_slice
xmacro.xcolumn4.xslice vdd vref cell_rest cell_rest cell_early cell_rest cell_rest cell_rest
+ cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest measure_slice
xmacro.xcolumn5.xslice bitline5 reference5 cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest
+ cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest measure_slice
xmacro.xcolumn6.xslice vdd vref cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest
+ cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest measure_slice
xmacro.xcolumn7.xslice bitline7 vref cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest
+ cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest measure_slice
xmacro.xcolumn8.xslice vdd vref cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest
+ cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest measure_slice
xmacro.xcolumn9.xslice vdd vref cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest
+ cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest measure_slice
xmacro.xcolumn10.xslice vdd reference10 cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest
+ cell_rest cell_rest cell_rest cell_dip cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest measure_slice
xmacro.xcolumn11.xslice vdd vref cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest
+ cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest measure_slice
xmacro.xcolumn12.xslice bitline12 vref cell_rest cell_rest cell_stress cell_rest cell_rest cell_rest
+ cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest measure_slice
xmacro.xcolumn13.xslice vdd vref cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest
+ cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest measure_slice
xmacro.xcolumn14.xslice vdd vref cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest
+ cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest measure_slice
xmacro.xcolumn15.xslice vdd vref cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest
+ cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest cell_rest measure_slice

.control
tran 0.1n 170n
compose cycle_edges values 60e-9 70e-9 80e-9 90e-9 100e-9 110e-9 120e-9 130e-9 140e-9 150e-9 160e-9
compose read_edges values 90e-9 100e-9 120e-9 150e-9
compose write_edges values 70e-9 80e-9 110e-9 140e-9
compose write_rows values 0 9 9 2
compose tm_changes values 105e-9 135e-9
let t_stop = 170e-9
.endc
.include $ROOT/bench/measure/function.spice
.end
