set clk_period 125.0
set io_budget [expr {0.2 * $clk_period}]

# CLOCK
create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# CMP settles within the LATCH clock, so it may take half the period. The minimum delays are 0 to
# hold every input against a change right at the clock edge.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
set_input_delay -max [expr {0.5 * $clk_period}] -clock clk [get_ports CMP]
set_input_delay -max $io_budget -clock clk [get_ports {RST_N T_IN[*]}]
set_input_delay -min 0 -clock clk [all_inputs -no_clocks]

# OUTPUTS
set_load 0.02 [all_outputs]
set_output_delay -max $io_budget -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
