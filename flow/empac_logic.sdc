current_design empac_cal

# CLOCK
# The latch decides at the rising edge and the logic acts on the falling one.
create_clock -name clk -period 1000 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# INPUTS
# spike comes from the SR latch within 10 ns of the rising edge.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {spike rst_n}]
set_input_delay -clock clk -max 10 [get_ports spike]
set_input_delay -clock clk -min 1 [get_ports spike]

# Reset is asynchronous to the clock. The first falling edge after release only arms the
# search, so a release that misses recovery at one edge costs one cycle and no state.
set_false_path -from [get_ports rst_n]

# OUTPUTS
# Trim and cal change at the falling edge and must settle in the trim DAC before the next
# rising edge, so 400 of those 500 ns are left to the DAC and its buffers.
set_load 0.01 [all_outputs]
set_output_delay -clock clk -max 400 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
