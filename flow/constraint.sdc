current_design argot_ctrl

# 12 MHz, 50% duty
create_clock -name clk -period 83.333 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# dec settles within 30 ns of the falling edge that starts the evaluation
set_input_delay -clock clk -clock_fall -max 30 [get_ports dec]
set_input_delay -clock clk -clock_fall -min 0 [get_ports dec]

# test-mode pins from the tester
set_input_delay -clock clk -max 20 [get_ports {tm_raw tm_short}]
set_input_delay -clock clk -min 0 [get_ports {tm_raw tm_short}]

# rst_n clears at once and its release is resynchronised: no timed path
set_false_path -from [get_ports rst_n]

# outputs reach the macro within 10 ns of their launching edge, a quarter of the DAC's
# half period; track is launched by both edges, so the budget is a delay, not an output delay
set_max_delay 10 -from [get_clocks clk] -to [all_outputs]
set_min_delay 0 -from [get_clocks clk] -to [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
