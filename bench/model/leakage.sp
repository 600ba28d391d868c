model leakage: current out of the gain cell's storage node in the four hold conditions, DC
* $-names are filled in by scripts/model.tcl, ngspice expands no variables
.include $HEADER
.include $NETLIST
* gmin far below the femtoampere currents measured here
.option gmin=1e-19 abstol=1e-21

* SUPPLIES
vdd vdd 0 {vdd}
vneg vneg 0 {vneg}
vground ground 0 0

* HOLD CONDITIONS
* Gate at VNEG (hold) or at ground (test mode), WBL at 0 V (low) or VDD (high), p-well on VNEG,
* read port idle at VDD
xhold_low vneg ground vdd vdd vneg 0 gain_cell
xhold_high vneg vdd vdd vdd vneg 0 gain_cell
xtest_low ground ground vdd vdd vneg 0 gain_cell
xtest_high ground vdd vdd vdd vneg 0 gain_cell
vhold_low xhold_low.sn 0 0
vhold_high xhold_high.sn 0 0
vtest_low xtest_low.sn 0 0
vtest_high xtest_high.sn 0 0

.control
echo "gmin_s = 1e-19"
.endc

.include $ROOT/bench/measure/model_leakage.spice
.end
