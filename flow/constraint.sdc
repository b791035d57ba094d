# Rowvane logic constraints
# asap7's libraries are in ps and fF, so every time and load below is too.
current_design rowvane_logic

set period 4000
set io_budget 800
set async_budget 2000

# Reference clock
create_clock -name ref_clk -period $period [get_ports ref_clk]
set_clock_uncertainty 20 [get_clocks ref_clk]

# Drivers and loads
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
set_load 2.0 [all_outputs]

# Bus, reset and analog controls
# rst_n must be released on the reference clock, so its recovery and removal are timed against it.
set synchronous_inputs [get_ports {rst_n psel penable pwrite paddr[*] pwdata[*]}]
set_input_delay -max $io_budget -clock ref_clk $synchronous_inputs
set_input_delay -min 0 -clock ref_clk $synchronous_inputs
set_output_delay -max $io_budget -clock ref_clk [all_outputs]
set_output_delay -min 0 -clock ref_clk [all_outputs]

# Asynchronous inputs into the synchronisers' first stages
# fb_slow and divert_count have no phase to ref_clk. Their wires to the first flops are bounded instead of
# cut, and hold is not checked on them.
set asynchronous_inputs [get_ports {fb_slow divert_count[*]}]
set_input_delay 0 -clock ref_clk $asynchronous_inputs
set_max_delay -ignore_clock_latency $async_budget -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
