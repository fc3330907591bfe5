# marrow_block clock and ports

create_clock -name clk -period 4.0 [get_ports clk]

set_input_delay 0.8 -clock clk [all_inputs -no_clocks]
set_output_delay 0.8 -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs -no_clocks]
set_load 0.005 [all_outputs]
