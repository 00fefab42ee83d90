# code_map alone, a trial of the flow before dac_digital
# The map comes from cal_search inside dac_digital, so it takes the budget of a control line.
set clock_port clk
source $::env(FLOW_DIR)/common.sdc

# loads and drives
set code_inputs [get_ports {code[*]}]
set map_inputs [get_ports {group_map[*]}]
set driver_outputs [get_ports {d[*] en[*] lsb[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $code_inputs $map_inputs]
set_load $driver_load $driver_outputs

# driver lines against the falling edge at the clock pin
set_output_delay -clock CLK -clock_fall -max $driver_output_max $driver_outputs
set_output_delay -clock CLK -clock_fall -min $driver_output_min $driver_outputs

# other ports against the mean clock arrival
set outside [at_mean_arrival CLK]
set_input_delay {*}$outside -max $code_input_max $code_inputs
set_input_delay {*}$outside -min $code_input_min $code_inputs
set_input_delay {*}$outside -max $control_input_max $map_inputs
set_input_delay {*}$outside -min $control_input_min $map_inputs
