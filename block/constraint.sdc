# The block is combinational; a virtual clock bounds its ports.
create_clock -name vclk -period 100
set_input_delay 10 -clock vclk [all_inputs]
set_output_delay 10 -clock vclk [all_outputs]
set_driving_cell -lib_cell lift_inv_1 -pin Y [all_inputs]
set_load 0.005 [all_outputs]
