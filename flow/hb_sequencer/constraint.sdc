# hb_sequencer constraints

current_design hb_sequencer

# pad clock, 10 MHz
set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drivers and loads of hb_top
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# port budgets
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] [get_ports {pd reset_n}]
set_input_delay -clock clk -min 0.0 [get_ports {pd reset_n}]
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# PD and the monitor's reset arrive at any time and are released through release_sync, so
# their paths keep a setup bound but no hold or removal check.
set_false_path -hold -from [get_ports {pd reset_n}]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
