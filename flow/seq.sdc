# sequencer at the 20 MHz column clock
create_clock -name clk -period 50 [get_ports clk]

# pd and bias_ok are asynchronous and enter through two-flop synchronisers
set_false_path -from [get_ports {pd bias_ok}]

# The gain pins are static configuration at vddl and go straight into the code register without a
# synchroniser, so they are not timed. They must not change near the edge that ends the wait.
set_false_path -from [get_ports {gain[*]}]

# outputs to the level shifters, a fifth of the period kept for them
set_output_delay 10 -clock clk [get_ports {ready cds_reset row_en section_b section_c}]
set_load 0.02 [get_ports {ready cds_reset row_en section_b section_c}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]

# 5% on every delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05
