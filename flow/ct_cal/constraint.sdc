current_design ct_cal

set period 11.76

create_clock -name clk -period $period [get_ports clk]

# the tracking interval counts on the reference itself, up to 2 MHz (a 1 MHz bench reference twice too fast),
# and meets the oscillator domain only through two-flop synchronisers
create_clock -name clk_ref -period 500 [get_ports clk_ref]

# crossings between the clocks are bounded to one period rather than cut, because set_clock_groups
# would also cut the reference's path into the windows, which keeps a bound of its own below
set_max_delay $period -ignore_clock_latency -from [get_clocks clk] -to [get_clocks clk_ref]
set_max_delay $period -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks clk]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port environment
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# trim code, done and fail
set_output_delay -max [expr {0.2 * $period}] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# inputs
set_input_delay 0 -clock clk [all_inputs -no_clocks]

# rst_n and en reach only the set and clear pins of two-flop synchronisers, so they keep a bound but no hold or removal check
set_max_delay 4.0 -ignore_clock_latency -from [get_ports {rst_n en}]
set_false_path -hold -from [get_ports {rst_n en}]

# clk_ref reaches as data only the two-flop synchronisers of both windows, and the bound keeps its two arrivals within half a period
# the bound names its endpoints, because from a clock port it would also end on the clock tree's dummy loads
set_max_delay 4.0 -ignore_clock_latency -from [get_ports clk_ref] -to [get_cells *_window.reference_meta*]
set_false_path -hold -from [get_ports clk_ref]

# settings are strapped before en rises and held
set_false_path -from [get_ports {target[*] window[*] fallback[*] track interval[*]}]
