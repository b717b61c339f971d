# 100 MHz reference clock
create_clock -name clk_ref -period 10.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk_ref]

# cmp is held by the comparator's latch for a whole cycle before it is read
set_input_delay 2.0 -clock clk_ref [get_ports cmp]
# rst_n is synchronised inside; its release is timed like any input
set_input_delay 2.0 -clock clk_ref [get_ports rst_n]
set_output_delay 2.0 -clock clk_ref [all_outputs]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
