create_clock -name CLK -period 10 [get_ports CLK]
set_input_transition 0.1 [get_ports {RESET_B A}]
set_load 1.0 [get_ports Y]
