# Central block constraints with a second clock
create_clock -name clk -period 5.01 [get_ports clk]
create_clock -name other -period 5.01 [get_ports carry_in]
set_propagated_clock [all_clocks]
set_input_delay 1.0 -clock clk -clock_fall [get_ports {g[0] p[0] g[2] p[2]}]
set_input_delay 1.0 -clock clk [get_ports {g[1] p[1] g[3] p[3]}]
