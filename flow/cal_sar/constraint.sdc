# cal_sar at 10 MHz
current_design cal_sar

set clk_period 100
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# BIAS_OK and RST_N are synchronised and cmp is held by the comparator's latch, so a
# fifth of the period is ample for each. The code goes to level shifters.
set inputs [get_ports {rst_n bias_ok cmp}]
set_input_delay [expr {0.2 * $clk_period}] -clock clk $inputs
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
