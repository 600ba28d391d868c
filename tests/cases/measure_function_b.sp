function bench measurements on driven probes, the earlier candidate worst
* Expected: VDD peak 1.84 V, VDD step 11 mV (read at 150n); VDDH dip 60 mV (write at 70n); VNEG
* bump 28 mV (write at 140n), allowance 35 mV, settling 2.9 to 3.0 ns (write at 70n); VLOW bump
* 40 mV; VREF error 11 mV (column 10, read at 100n), VREF net 7 mV (read at 90n), injection
* mismatch 12 mV (column 7, read at 150n); least SN -0.12 V (column 3 row 0); MR gate to drain
* 1.92 V (column 3 row 0); currents and charges as in measure_function_a.sp.
* Timing and decoys as in measure_function_a.sp, with VNEG and VLOW held at -0.35 V. VDDH steps
* 50 mV down before the write at 140n, which dips 30 mV from there.
* The host's reference step, as the benches give it
.csparam reference_step = 0.2
.include measure_slice.spice

* SUPPLIES
vvdd vdd 0 PWL(0 1.8 44.9n 1.8 45n 1.85 45.1n 1.8 90.8n 1.8 91n 1.794 91.2n 1.8
+ 94.9n 1.8 95n 1.83 95.1n 1.8 120.1n 1.8 120.2n 1.78 120.3n 1.8 120.9n 1.8 121n 1.793 121.1n 1.8
+ 150.9n 1.8 151n 1.789 151.1n 1.8 152.1n 1.8 152.2n 1.77 152.3n 1.8
+ 159.9n 1.8 160n 1.84 160.1n 1.8)
vsupply_vddh vddh 0 PWL(0 3.3 71n 3.3 72n 3.24 73n 3.3 80.5n 3.3 81n 3.275 81.5n 3.3
+ 85.5n 3.3 86n 3.22 86.5n 3.3 111n 3.3 112n 3.255 113n 3.3 130n 3.3 130.1n 3.25
+ 141n 3.25 142n 3.22 143n 3.25)
vsupply_vneg vneg 0 PWL(0 -0.35 70.5n -0.35 71n -0.335 74n -0.34 77.3n -0.34 78.3n -0.35
+ 80.5n -0.35 81n -0.328 84n -0.34 85.8n -0.34 86.8n -0.35
+ 110.5n -0.35 111n -0.31 114n -0.34 119n -0.34 119.1n -0.35
+ 140.5n -0.35 141n -0.322 144n -0.34 146.8n -0.34 147.8n -0.35)
vvlow xmacro.xperiphery.vlow 0 PWL(0 -0.35 70.5n -0.35 71n -0.31 72n -0.35 80.5n -0.35 81n -0.325
+ 82n -0.35 105n -0.35 107n 0 135n 0 137n -0.35 140.5n -0.35 141n -0.315 142n -0.35)
vvref vref 0 PWL(0 1.6 89n 1.6 89.1n 1.607 92n 1.607 92.1n 1.6 99n 1.6 99.1n 1.601 102n 1.601
+ 102.1n 1.6 119n 1.6 119.1n 1.595 122n 1.595 122.1n 1.6 149n 1.6 149.1n 1.603 152n 1.603 152.1n 1.6)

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
vbitline7 bitline7 0 PWL(0 1.8 149n 1.8 149.1n 1.788 152n 1.788 152.1n 1.8)
vbitline12 bitline12 0 PWL(0 1.8 144.9n 1.8 145n 1.94 145.1n 1.8)
vreference3 reference3 0 PWL(0 1.6 119n 1.6 119.1n 1.5905 122n 1.5905 122.1n 1.6)
vreference5 reference5 0 PWL(0 1.6 89n 1.6 89.1n 1.609 92n 1.609 92.1n 1.6)
vreference10 reference10 0 PWL(0 1.6 99n 1.6 99.1n 1.611 102n 1.611 102.1n 1.6)
vcell_rest cell_rest 0 1
vcell_unwritten cell_unwritten 0 -0.5
vcell_shallow cell_shallow 0 PWL(0 1 99n 1 100n -0.12 101n 1)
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
