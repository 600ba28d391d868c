* PIN DRIVERS
* Kit buf_2 cells from ideal 100 ps sources, as the macro benches drive their pins
xdrive_clk source_clk 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
xdrive_we source_we 0 0 vdd vdd we sky130_fd_sc_hd__buf_2
xdrive_re source_re 0 0 vdd vdd re sky130_fd_sc_hd__buf_2
xdrive_walk_we source_walk_we 0 0 vdd vdd walk_we sky130_fd_sc_hd__buf_2
xdrive_walk_re source_walk_re 0 0 vdd vdd walk_re sky130_fd_sc_hd__buf_2
xdrive_d0 source_d0 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
xdrive_d1 source_d1 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2

* CLOCK
xclock clk clock vdd 0 clock_buffer

* TIMED GATE
* WE and RE also reach their input registers, whose pin loads they carry
xwrite we clock write write_b vdd 0 register
xread re clock read read_b vdd 0 register
xgate clock we re gclk vdd 0 clock_gate

* WALKING GATE
* WE and RE change at every phase of the clock; two data registers on its clock
xwalk_write walk_we clock walk_write walk_write_b vdd 0 register
xwalk_read walk_re clock walk_read walk_read_b vdd 0 register
xwalk_gate clock walk_we walk_re walk_gclk vdd 0 clock_gate
xdata0 d0 walk_gclk q0 q0_b vdd 0 register
xdata1 d1 walk_gclk q1 q1_b vdd 0 register
