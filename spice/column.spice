.subckt column WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ PRE_b SAE CLAMP_b DATA_CLOCK DIN VREF DOUT VDD VNEG VSS

* DATA REGISTER
* DATA_CLOCK is gated off in reads, so WBL stays still while a read senses RBL through their
* coupling
xdata DIN DATA_CLOCK data data_b VDD VSS register

* SLICE
* The drawn slice: 16 cells, precharge, reference sampling, sense amplifier and write driver.
* Benches simulate its extraction, which holds the bitline wires
xslice WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ PRE_b CLAMP_b SAE data_b VREF ONE_b ZERO_b VDD VNEG VSS column_slice

* WRITE P-WELL
* The drawn strip on VNEG under the 16 write transistors, 3.6 um by 64.6 um, over deep n-well
* on VDD. Magic does not extract this junction, so it stays here: 116 fF, the 0.5 fF/um2 that
* the kit's pw2dn card gives at 2 V, as a capacitor. The diode model itself, with 0.9 nohm in
* series, puts about 1 uA of false current on a node that no source holds. The card's own
* leakage, about 5 fA, is left out.
cwell VNEG VDD 116f

* DATA LATCH
xlatch ONE_b ZERO_b DOUT VDD VSS data_latch
.ends column
