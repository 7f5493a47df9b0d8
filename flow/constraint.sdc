current_design lanca_ctrl

# CLOCK
set period 97.66
create_clock -name clk -period $period [get_ports clk]

# PORTS
# The analog side takes a fifth of the period on either side of the block.
set outside [expr {0.2 * $period}]
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay $outside -clock clk $inputs
set_output_delay $outside -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.01 [all_outputs]

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
