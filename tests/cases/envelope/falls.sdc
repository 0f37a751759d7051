# falls: a heavy load on the inverter's output, so that its rise slew lands near 270 ps
set_input_transition 5 [all_inputs]
set_load 39.5 [get_nets n1]
set_load 0.36 [all_outputs]
set_case_analysis 1 [get_ports a1]
set_case_analysis 0 [get_ports a2]
set_case_analysis 1 [get_ports b2]
