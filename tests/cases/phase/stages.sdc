# Stage test constraints
create_clock -name clk -period 8 [get_ports clk]
set_input_delay 1.0 -clock clk -clock_fall [get_ports a]
set_input_delay 1.0 -clock clk [get_ports b]
set_output_delay 1.0 -clock clk -clock_fall [get_ports x]
set_output_delay 1.0 -clock clk [get_ports y]
