* PIN DRIVERS
* Kit buf_2 cells from ideal 100 ps sources, as the macro benches drive their pins
xdrive_clk source_clk 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
xdrive_d source_d 0 0 vdd vdd d sky130_fd_sc_hd__buf_2
xdrive_d0 source_d0 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
xdrive_d1 source_d1 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
xdrive_d2 source_d2 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
xdrive_d3 source_d3 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2

* CLOCK
xclock clk clock vdd 0 clock_buffer

* REGISTERS
* One timed, and four whose D walks through every phase of the clock
xtimed d clock q q_b vdd 0 register
xregister0 d0 clock q0 q0_b vdd 0 register
xregister1 d1 clock q1 q1_b vdd 0 register
xregister2 d2 clock q2 q2_b vdd 0 register
xregister3 d3 clock q3 q3_b vdd 0 register
