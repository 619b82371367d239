current_design nepra_seq

# 1 MHz chip clock
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# rst_n, en and pgc are asynchronous and synchronised inside
set async_in [get_ports {rst_n en pgc}]
set_input_delay 0 -clock clk $async_in
set_false_path -from $async_in

# outputs into the level shifters, read by no clock
set seq_out [get_ports {bias_en pass_en boost_en pg}]
set_output_delay 0 -clock clk $seq_out
set_load 0.01 $seq_out
set_false_path -to $seq_out
