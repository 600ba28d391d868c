* HOST SUPPLIES
* Power-up: VNEG from 10 to 20 ns, VDDH from 20 to 35 ns, then VDD with VREF and the pins from
* 35 to 50 ns. VLOW then sits on its VNEG switch before VDD moves the deep n-well under it; with
* VDD first it floated and rose to +0.77 V. VREF never leads VDD.
.subckt host_supply source pin
rpackage source package_a 0.5
lpackage package_a package_b 1n
chost package_b 0 200p
rgrid package_b pin 1
.ends host_supply

vsupply_vdd vdd_source 0 pwl(0 0 35n 0 50n {vdd})
vsupply_vddh vddh_source 0 pwl(0 0 20n 0 35n {vddh})
vsupply_vneg vneg_source 0 pwl(0 0 10n 0 20n {vneg})
vsupply_vref vref_source 0 pwl(0 0 35n 0 50n {vdd-reference_step})
* Pin drivers have their own supply, so that power counts the macro alone
vsupply_pins pins_source 0 pwl(0 0 35n 0 50n {vdd})
xhost_vdd vdd_source vdd host_supply
xhost_vddh vddh_source vddh host_supply
rhost_vneg vneg_source vneg 100
rhost_vref vref_source vref 1k

* CONTROL PIN DRIVERS
xdrive_clk source_clk 0 0 pins_source pins_source clk sky130_fd_sc_hd__buf_2
xdrive_a0 source_a0 0 0 pins_source pins_source a0 sky130_fd_sc_hd__buf_2
xdrive_a1 source_a1 0 0 pins_source pins_source a1 sky130_fd_sc_hd__buf_2
xdrive_a2 source_a2 0 0 pins_source pins_source a2 sky130_fd_sc_hd__buf_2
xdrive_a3 source_a3 0 0 pins_source pins_source a3 sky130_fd_sc_hd__buf_2
xdrive_re source_re 0 0 pins_source pins_source re sky130_fd_sc_hd__buf_2
xdrive_we source_we 0 0 pins_source pins_source we sky130_fd_sc_hd__buf_2
xdrive_tm source_tm 0 0 pins_source pins_source tm sky130_fd_sc_hd__buf_2
