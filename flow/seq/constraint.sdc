current_design seq

set clk_period 8.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# interface cells of rx_top
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {clk en}]
set_load 0.01 [get_ports {boost ready}]

# 5 % on every cell and net, both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# EN is asynchronous to the clock. It clears every flop and forces both outputs, and
# its release reaches the count only through the two-flop synchroniser, so its
# paths are bounded in time and have no hold check.
set_max_delay 4.0 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# BOOST and READY go to level shifters and the pad buffer, not to flops
set_output_delay -max [expr {0.2 * $clk_period}] -clock clk [get_ports {boost ready}]
set_output_delay -min 0.0 -clock clk [get_ports {boost ready}]
