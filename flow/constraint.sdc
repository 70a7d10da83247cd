source /opt/signoff/sdc.tcl

# CLOCKS
create_clock -name clk_ref -period 40 [get_ports clk_ref]

# Code 0 runs at most 830 MHz over the corner crossings, 104 MHz once divided. The 6 ns period
# (167 MHz) leaves margin for a part faster than any simulated.
create_clock -name clk_div -period 6 [get_ports clk_div]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Port delays count from the mean clock arrival at the registers once the tree is built
set reference [at_mean_arrival clk_ref]
set_input_delay {*}$reference -max 8 [get_ports rst_n]
set_input_delay {*}$reference -min 0 [get_ports rst_n]
set_output_delay {*}$reference -max 8 [all_outputs]
set_output_delay {*}$reference -min 0 [all_outputs]

# The divided clock is stopped while the reset is released, because the oscillator starts only once osc_en rises
set_false_path -from [get_ports rst_n] -to [get_clocks clk_div]

# CROSSINGS
# The count changes for the last time two divided-clock cycles after the window reaches the
# synchroniser, and is read at the end of that reference cycle. Every code that the search tries runs
# above 500 MHz at the corner crossings (code 16 at 537.5 MHz at worst, and slower codes only where
# code 16 runs above 600 MHz), so the two cycles take at most 32 ns. The 8 ns left are split below
# between the window's way in and the count's way back.

# Window into the divided-clock domain, the only path that way, caught by a two-flop synchroniser
set_max_delay 2 -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks clk_div]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks clk_div]

# Count back into the reference domain, the only path that way, read while it stands still
set_max_delay 6 -ignore_clock_latency -from [get_clocks clk_div] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_div] -to [get_clocks clk_ref]
