# Central block constraints

# Clock
# Run at 8 ns, because the closing-edge holds of the ANT cells were measured with 4 ns phases.
create_clock -name clk -period 8 [get_ports clk]
set_propagated_clock [all_clocks]
set_input_transition 0.174 [all_inputs]

# Inputs into ANTP stages, launched on the falling edge
# Move inputs 1 ns after their edge, past the insertion delay of the two CKINV2 stages.
set_input_delay 1.0 -clock clk -clock_fall [get_ports {carry_in g[0] p[0] g[2] p[2]}]

# Inputs into ANTN stages, launched on the rising edge
set_input_delay 1.0 -clock clk [get_ports {g[1] p[1] g[3] p[3]}]

# Outputs of ANTP stages, captured on the falling edge
set_output_delay 1.0 -clock clk -clock_fall [get_ports {carry[0] carry[2]}]

# Outputs of ANTN stages, captured on the rising edge
set_output_delay 1.0 -clock clk [get_ports {carry[1] carry[3]}]
set_load 0.0156 [all_outputs]
