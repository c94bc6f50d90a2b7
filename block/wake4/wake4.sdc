# 8.192 kHz virtual clock of the always-on domain; times in ns, loads in pF as the Liberty gives them
create_clock -name wake_clock -period 122070
set_input_delay 0 -clock wake_clock [all_inputs]
set_output_delay 0 -clock wake_clock [all_outputs]
set_load 0.0055 [all_outputs]
