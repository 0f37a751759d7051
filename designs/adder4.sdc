# adder4: fixed conditions for report_dcalc, in the library's units (ps, fF)
# Both values lie off the table grid, so that report_dcalc interpolates between entries.
set_input_transition 25 [all_inputs]
set_load 3 [all_outputs]
