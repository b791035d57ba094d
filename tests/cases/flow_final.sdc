###############################################################################
# Created by write_sdc
###############################################################################
current_design rowvane_logic
create_clock -name ref_clk -period 4000.0000 [get_ports {ref_clk}]
set_clock_uncertainty 20.0000 ref_clk
set_propagated_clock [get_clocks {ref_clk}]
set_max_delay -ignore_clock_latency\
    -from [list [get_ports {divert_count[0]}]\
           [get_ports {divert_count[1]}]\
           [get_ports {fb_slow}]] 2000.0000
set_load -pin_load 2.0000 [get_ports {cp_en}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
