current_design ct_cal

set period 11.76

create_clock -name clk -period $period [get_ports clk]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port environment
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# trim code and done
set_output_delay -max [expr {0.2 * $period}] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# inputs
set_input_delay 0 -clock clk [all_inputs -no_clocks]

# rst_n and en reach only the set and clear pins of two-flop synchronisers, so they keep a bound but no hold or removal check
set_max_delay 4.0 -ignore_clock_latency -from [get_ports {rst_n en}]
set_false_path -hold -from [get_ports {rst_n en}]

# clk_ref reaches only the two-flop synchronisers of both windows, and the bound keeps its two arrivals within half a period
set_max_delay 4.0 -ignore_clock_latency -from [get_ports clk_ref]
set_false_path -hold -from [get_ports clk_ref]

# target and window are set before en rises and held while the search runs
set_false_path -from [get_ports {target[*] window[*]}]
