current_design empac_logic

# CLOCK
# The latch decides at the rising edge and the logic acts on the falling one.
create_clock -name clk -period 1000 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# INPUTS
# spike comes from the SR latch within 10 ns of the rising edge.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {spike rst_n cfg_we cfg_addr[*] cfg_data[*]}]
set_input_delay -clock clk -max 10 [get_ports spike]
set_input_delay -clock clk -min 1 [get_ports spike]

# The host port is synchronous to clk. The host changes cfg_we, cfg_addr and cfg_data at most
# 200 ns after a rising edge and holds them until the next rising edge, so they are stable for
# at least 300 ns ahead of the falling edge that samples them.
set_input_delay -clock clk -max 200 [get_ports {cfg_we cfg_addr[*] cfg_data[*]}]
set_input_delay -clock clk -min 0 [get_ports {cfg_we cfg_addr[*] cfg_data[*]}]

# Reset is asynchronous to the clock. The first falling edge after release only arms the
# search, and while done is low the scan holds channel 0 and changes only on host writes, so a
# release that misses recovery at one edge costs one cycle and no state. The host must not
# write in the cycle of the release.
set_false_path -from [get_ports rst_n]

# OUTPUTS
# Every output changes at the falling edge. Trim, cal, code and the select lines must settle in
# the analog blocks before the next rising edge, so 400 of those 500 ns are left to the blocks
# and their buffers. The outputs read by the host are held to the same budget.
set_load 0.01 [all_outputs]
set_output_delay -clock clk -max 400 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
