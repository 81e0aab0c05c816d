# CLOCK
# Configuration logic runs slowly; 20 ns leaves the ss corner ample margin.
create_clock -name clock -period 20 [get_ports clock]
set_clock_transition 0.2 [get_clocks clock]

# PORTS
set inputs [delete_from_list [all_inputs] [get_ports clock]]
set_input_delay 2 -clock clock $inputs
set_input_transition 0.2 [all_inputs]
set_output_delay 2 -clock clock [all_outputs]
set_load 0.01 [all_outputs]
