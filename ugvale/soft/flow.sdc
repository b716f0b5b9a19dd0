current_design ug_frame_soft

# CLOCK
set clk_period 100.0
create_clock -name clock -period $clk_period [get_ports CLK]

# PORTS
set inputs [delete_from_list [all_inputs] [get_ports CLK]]
set_input_delay 20.0 -clock clock $inputs
set_output_delay 20.0 -clock clock [all_outputs]
set_driving_cell -lib_cell ug_inv_1 -pin Y $inputs
set_load 0.005 [all_outputs]
