# The flow reads the period from "set clk_period" for synthesis, so the name is kept.
set clk_period 125.0
set port_delay [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]

set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay $port_delay -clock clk $inputs
set_output_delay $port_delay -clock clk [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs
set_load 0.01 [all_outputs]
