create_clock -name vclk -period 10
set_input_delay 0 -clock vclk [get_ports in]
set_output_delay 0 -clock vclk [get_ports out]
set_input_transition 0.1 [get_ports in]
set_load 0.05 [get_ports out]
