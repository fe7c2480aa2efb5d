set clk_name virtual_clock
set clk_period 6.0
set io_delay [expr {0.2 * $clk_period}]

create_clock -name $clk_name -period $clk_period
set_input_delay $io_delay -clock $clk_name [all_inputs]
set_output_delay $io_delay -clock $clk_name [all_outputs]
set_driving_cell -lib_cell yq_hv_buf_1 -pin X [all_inputs]
set_load 0.005 [all_outputs]
