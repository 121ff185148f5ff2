# belt_block (18 tracks): the fan-out tree timed against a virtual clock (the 18-track library has
# no sequential cell, so no clock port).
create_clock -name vclk -period 5.0
set_input_delay 0.5 -clock vclk [get_ports in]
set_output_delay 0.5 -clock vclk [all_outputs]
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]
