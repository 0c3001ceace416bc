# CLOCK
create_clock -name clk -period 10.0 [get_ports clk]

# Jitter of the row clock, and margin for the tree that feeds the block
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ON-CHIP VARIATION
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT DRIVE AND LOAD
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [all_inputs]
set_load 0.02 [all_outputs]

# INPUTS
# The reset is asserted asynchronously and released by the chip's reset synchroniser on clk, so its
# release is timed (recovery and removal) like an input from a register on clk.
set_input_delay -clock clk -max 2.5 [get_ports rst_n]
set_input_delay -clock clk -min 0.25 [get_ports rst_n]

# Asynchronous comparator outputs reach only the first stage of their 2-flop synchronisers, where a
# metastable sample is resolved by the second stage, so there is no path to time.
set_false_path -from [get_ports {comp[*]}]

# range, knee_dly, knee_fine and pedestal are static. They are written only between frames, when no code
# is read, so no path from them is single-cycle.
set_false_path -from [get_ports {range knee_dly[*] knee_fine[*] pedestal[*]}]

# OUTPUTS
# Every output is taken by a register of the chip on the same edge of clk.
set_output_delay -clock clk -max 2.5 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
