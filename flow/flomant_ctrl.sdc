# Flomant controller constraints

current_design flomant_ctrl

# 1 MHz clock with the bench's 2 ns edges
create_clock -name clk -period 1000 [get_ports clk]
set_input_transition 2 [all_inputs]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Comparator decision
# The latch output moves only at the strobe, 50 ns after the falling edge, and
# has decided by about 600 ns after the rising edge.
set_input_delay -max 600 -clock clk [get_ports cmp]
set_input_delay -min 550 -clock clk [get_ports cmp]

# Bench inputs, 100 ns after the rising edge
set_input_delay 100 -clock clk [get_ports {start cal rst_n}]

# Analog enables and result
# The outputs change in the last 24 ns of P2, which the non-overlap generator
# holds past the rising edge, and must settle within 10 ns of that edge, before
# P1 starts, so 990 ns of the period are outside.
set_output_delay -max 990 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
