# Central block constraints

# Clock
# The period is the one that scripts/rate.tcl states for the routed block. In the run of
# `make block` on 2026-12-23 the output port path at ss_cold binds: carry1_pass/Y, an
# ANTN_BUF, drives carry[1] and its load with no output budget and needs a period of
# 4.984 ns. The ANTN_BUF low pulse width at ss_cold comes next (4.841 ns), then the worst
# half-cycle path at ss_cold (carry1_pass/Y to carry2_stage/A2, 1.867 ns, twice plus 20%
# is 4.480 ns).
set period 4.99
set half_period [expr {$period / 2.0}]
create_clock -name clk -period $period [get_ports clk]
set_propagated_clock [all_clocks]
set_input_transition 0.174 [all_inputs]

# Port budgets as shares of the half-period
# Outputs keep the whole half-period, because carry[1] and carry[3] leave ANTN_BUF stages
# that drive the port load and take all but about 0.01 ns of it at ss_cold.
set input_share 0.5
set output_share 0.0

# Inputs into ANTP stages, launched on the falling edge
set_input_delay [expr {$input_share * $half_period}] -clock clk -clock_fall [get_ports {carry_in g[0] p[0] g[2] p[2]}]

# Inputs into ANTN stages, launched on the rising edge
set_input_delay [expr {$input_share * $half_period}] -clock clk [get_ports {g[1] p[1] g[3] p[3]}]

# Outputs of ANTP stages, captured on the falling edge
set_output_delay [expr {$output_share * $half_period}] -clock clk -clock_fall [get_ports {carry[0] carry[2]}]

# Outputs of ANTN stages, captured on the rising edge
set_output_delay [expr {$output_share * $half_period}] -clock clk [get_ports {carry[1] carry[3]}]
set_load 0.0156 [all_outputs]
