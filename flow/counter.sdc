# converter counter at 400 MHz
create_clock -name cnt_clk -period 2.5 [get_ports cnt_clk]

# The timing generator launches conv on the falling edge, half a period ahead of the rising edge
# that samples it.
set_input_delay 1.25 -clock cnt_clk [get_ports conv]

# cmp enters through the two-flop synchroniser, and pd and cds_reset through the release synchroniser
set_false_path -from [get_ports {cmp pd cds_reset}]

# outputs to the chip's readout, a fifth of the period kept for them
set_output_delay 0.5 -clock cnt_clk [get_ports {code[*] code_valid}]
set_load 0.02 [get_ports {code[*] code_valid}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]

# 5% on every delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05
