# cal_search alone, a trial of the flow before dac_digital
# The search's ports meet the sequencer and code_map inside dac_digital, so every port takes the
# budget of a control line.
set clock_port clk
source $::env(FLOW_DIR)/common.sdc

# loads and drives
set inputs [get_ports {rst_n start cmp_valid cmp_diode_larger}]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load $control_load $outputs

# budgets
set outside [at_mean_arrival CLK]
set_input_delay {*}$outside -max $control_input_max $inputs
set_input_delay {*}$outside -min $control_input_min $inputs
set_output_delay {*}$outside -max $control_output_max $outputs
set_output_delay {*}$outside -min $control_output_min $outputs
