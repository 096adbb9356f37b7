# Controller constraints

current_design controller

# Clock
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Port environment
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# Port budgets of a fifth of the period, counted from the mean clock arrival at the registers
# rst_n takes the same budget, so that recovery and removal are checked for a release
# from logic on clk.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.2 * $clk_period}] $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
