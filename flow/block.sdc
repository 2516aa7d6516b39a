# hc_block timing constraints
# The block holds no register, so a virtual clock times its inputs and outputs.
create_clock -name virtual -period 2.0
set_input_delay 0.2 -clock virtual [all_inputs]
set_output_delay 0.2 -clock virtual [all_outputs]
set_input_transition 0.0966 [all_inputs]
set_load 0.0234 [all_outputs]
