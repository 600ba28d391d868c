# 100 MHz, the macro's clock
create_clock -name clock -period 10 [get_ports clock]
set_clock_uncertainty 0.1 [get_clocks clock]

set tester_inputs [get_ports {reset start test_mode pattern[*] hold_cycles[*]}]
set tester_outputs [get_ports {busy done fail_count[*] first_fail_*}]
set macro_inputs [get_ports {ADDR[*] RE WE DIN[*] TM}]

# TESTER SIDE
# Registered on the tester's side of the same clock
set_input_delay 2 -clock clock $tester_inputs
set_output_delay 2 -clock clock $tester_outputs

# MACRO SIDE
# DOUT is valid 5 ns after a read's edge and held until the next read. The macro's access
# is over 2 ns at every corner, so 1 ns is a safe earliest change.
set_input_delay -max 5 -clock clock [get_ports {DOUT[*]}]
set_input_delay -min 1 -clock clock [get_ports {DOUT[*]}]
# The macro's input registers sit behind its own clock buffer, so hold its pins 0.5 ns past
# the edge
set_output_delay -max 2 -clock clock $macro_inputs
set_output_delay -min -0.5 -clock clock $macro_inputs

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs -no_clocks]
set_load 0.02 [all_outputs]
