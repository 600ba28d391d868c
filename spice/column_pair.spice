* Two column slices abutted, as layout/column_pair.tcl draws them for the deep n-well check
.subckt column_pair WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ PRE_b CLAMP_b SAE VREF DATA_b0 ONE_b0 ZERO_b0 DATA_b1 ONE_b1 ZERO_b1 VDD VNEG VSS
xslice0 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ PRE_b CLAMP_b SAE DATA_b0 VREF ONE_b0 ZERO_b0 VDD VNEG VSS column_slice
xslice1 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ PRE_b CLAMP_b SAE DATA_b1 VREF ONE_b1 ZERO_b1 VDD VNEG VSS column_slice
.ends column_pair
