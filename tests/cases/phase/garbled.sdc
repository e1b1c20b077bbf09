# Constraints with an unknown command
create_clock -name clk -period 8 [get_ports clk]
set_input_dleay 1.0 -clock clk -clock_fall [get_ports a]
