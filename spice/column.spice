.subckt column WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ PRE_b SAE CLAMP_b DATA_CLOCK DIN VREF DOUT VDD VNEG VSS

* DATA REGISTER
* DATA_CLOCK is gated off in reads, so WBL stays still while a read senses RBL through their
* coupling
xdata DATA_CLOCK DIN VSS VSS VDD VDD data sky130_fd_sc_hd__dfxtp_1
xdata_invert data VSS VSS VDD VDD data_b sky130_fd_sc_hd__inv_1

* CELLS
xcell0 WWL0 WBL RWL0 RBL VNEG VSS gain_cell
xcell1 WWL1 WBL RWL1 RBL VNEG VSS gain_cell
xcell2 WWL2 WBL RWL2 RBL VNEG VSS gain_cell
xcell3 WWL3 WBL RWL3 RBL VNEG VSS gain_cell
xcell4 WWL4 WBL RWL4 RBL VNEG VSS gain_cell
xcell5 WWL5 WBL RWL5 RBL VNEG VSS gain_cell
xcell6 WWL6 WBL RWL6 RBL VNEG VSS gain_cell
xcell7 WWL7 WBL RWL7 RBL VNEG VSS gain_cell
xcell8 WWL8 WBL RWL8 RBL VNEG VSS gain_cell
xcell9 WWL9 WBL RWL9 RBL VNEG VSS gain_cell
xcell10 WWL10 WBL RWL10 RBL VNEG VSS gain_cell
xcell11 WWL11 WBL RWL11 RBL VNEG VSS gain_cell
xcell12 WWL12 WBL RWL12 RBL VNEG VSS gain_cell
xcell13 WWL13 WBL RWL13 RBL VNEG VSS gain_cell
xcell14 WWL14 WBL RWL14 RBL VNEG VSS gain_cell
xcell15 WWL15 WBL RWL15 RBL VNEG VSS gain_cell

* WRITE P-WELL
* One p-well strip on VNEG under the 16 write transistors, 2 um by 42 um, over deep n-well on
* VDD. Its junction is the 42 fF that the kit's pw2dn card gives at 2 V, as a capacitor: the
* diode model itself, with 0.9 nohm in series, puts about 1 uA of false current on a node that
* no source holds. The card's own leakage, about 2 fA, is left out.
cwell VNEG VDD 42f

* BITLINE PERIPHERY
xprecharge PRE_b CLAMP_b RBL VDD rbl_precharge
xreference PRE_b CLAMP_b VREF REF VDD VSS ref_sample
xsense SAE RBL REF ONE_b ZERO_b VDD VSS sense_amp
xlatch ONE_b ZERO_b DOUT VDD VSS data_latch
xwrite data_b WBL VDD VSS wbl_driver

* WIRE LOADS
* 45 um of metal 1 for each bitline at a 2.6 um cell pitch, about 0.11 fF/um,
* and 2 fF between RBL and WBL, which run side by side past every cell
cwire_rbl RBL VSS 5f
cwire_wbl WBL VSS 5f
ccouple WBL RBL 2f
.ends column
