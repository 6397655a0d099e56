current_design cal_search

create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# rst_n, start and cmp_out have no relation to clk and each enters a
# two-stage synchroniser, so only their wire delay is bounded
set asynchronous [get_ports {rst_n start cmp_out}]
set_input_delay 0 -clock clk $asynchronous
set_max_delay 10 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# outputs drive level shifters in the channel and the pulser
set_output_delay -max 20 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
