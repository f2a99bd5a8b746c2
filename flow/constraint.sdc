set clk_period 1000.0
set io_budget [expr {0.2 * $clk_period}]

# CLOCK
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# PORT DELAYS
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max $io_budget [get_ports {cmp range rst_n}]
set_input_delay {*}$outside -min 0.0 [get_ports {cmp range rst_n}]
set_output_delay {*}$outside -max $io_budget [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# rst_n is released without regard to clk and reaches only the two-flop reset synchroniser,
# so its recovery check is replaced by a plain bound and its removal check is cut.
set_max_delay [expr {0.5 * $clk_period}] -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
