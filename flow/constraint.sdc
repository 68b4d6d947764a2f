current_design selftest

# CLOCK
set clk_period 195.3125
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# PORT BUDGETS
# Delays count from the mean clock arrival at the registers once the tree is built, so the flow
# reads this file again after clock tree synthesis.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# The comparator's bitstream is valid at most 20 ns after clk falls and holds until the next fall.
set_input_delay {*}$outside -clock_fall -max 20 [get_ports dout]
set_input_delay {*}$outside -clock_fall -min 0 [get_ports dout]

# Every output settles within 20 ns of the rising edge, early in ph1, where TEST and TSEL steer the
# sampling switches, and changes only after that edge.
set outputs [get_ports {tm_en tm_sel mod_rst test_pass}]
set_output_delay {*}$outside -max [expr {$clk_period - 20}] $outputs
set_output_delay {*}$outside -min 0 $outputs

# ASYNCHRONOUS INPUTS
# The tester pins and the reset have no phase to clk. Each reaches only the first stage of a
# synchroniser (the reset also clears the second stage of its release synchroniser, which samples 0
# as it is released), so hold and removal are cut, and a 10 ns bound in place of the cycle keeps
# their wires short. The input delay only gives the timer a start. rst_n also reaches mod_rst
# through gates alone, and that path keeps the outputs' 20 ns budget from the edge.
set async_inputs [get_ports {test_en test_sel rst_n}]
set_input_delay 0 -clock clk $async_inputs
set_max_delay 10 -ignore_clock_latency -from $async_inputs -to [all_registers]
set_false_path -hold -from $async_inputs
