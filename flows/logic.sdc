current_design lane_logic

# clk_byte's rising edges coincide with clk_word's, so paths between them are timed
create_clock -name clk_word -period 10.0 [get_ports clk_word]
create_clock -name clk_byte -period 5.0 [get_ports clk_byte]
set_clock_uncertainty 0.1 [all_clocks]

# the analog side and the bus are budgeted a fifth of a clock
set_input_delay 2.0 -clock clk_word [all_inputs -no_clocks]
set_output_delay 2.0 -clock clk_word [all_outputs]
set_input_delay 1.0 -clock clk_byte [get_ports rx_byte*]
set_output_delay 1.0 -clock clk_byte [get_ports tx_byte*]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs -no_clocks]

# align's position changes only on a found frame in training and on the parity judgement in wake,
# which never come in successive word clocks, so its path back through the word's select has two
set position [get_cells {align.position*}]
set_multicycle_path -setup 2 -from $position -to [get_cells {align.position* align.long_ref* align.slip_error*}]
set_multicycle_path -hold 1 -from $position -to [get_cells {align.position* align.long_ref* align.slip_error*}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
