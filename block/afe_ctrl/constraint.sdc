# afe_ctrl constraints
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]

# ports at a fifth of the period, loads of a few kit inputs
set_input_delay 2.0 -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 2.0 -clock clk [all_outputs]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 [delete_from_list [all_inputs] [get_ports clk]]
