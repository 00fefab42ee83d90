# dac_digital, the converter's logic
set clock_port CLK
source $::env(FLOW_DIR)/common.sdc

# ports by what they meet
set code_inputs [get_ports {RST_N CODE[*] BYPASS}]
set comparator_inputs [get_ports {Q}]
set driver_outputs [get_ports {D[*] EN[*] L[*]}]
set control_outputs [get_ports {CA[*] CB[*] CKEN CMPCLK CMPRST CHOP PD READY}]

# loads and drives
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $code_inputs $comparator_inputs]
set_load $driver_load $driver_outputs
set_load $control_load $control_outputs

# driver lines against the falling edge at the CLK pin
# EN acts after the drivers' latch, but it takes the same window so that a cell turns on or off
# on the same edge as the data.
set_output_delay -clock CLK -clock_fall -max $driver_output_max $driver_outputs
set_output_delay -clock CLK -clock_fall -min $driver_output_min $driver_outputs

# other ports against the mean clock arrival
set outside [at_mean_arrival CLK]
set_input_delay {*}$outside -max $code_input_max $code_inputs
set_input_delay {*}$outside -min $code_input_min $code_inputs
set_input_delay {*}$outside -max $control_input_max $comparator_inputs
set_input_delay {*}$outside -min $control_input_min $comparator_inputs
set_output_delay {*}$outside -max $control_output_max $control_outputs
set_output_delay {*}$outside -min $control_output_min $control_outputs
