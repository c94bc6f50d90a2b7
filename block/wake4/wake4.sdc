# 4.096 kHz clock of the always-on domain (32.768 kHz divided by 8); times in ns, loads in pF as the Liberty gives them
# DFF_PG captures in all 30 mismatch samples at slow_0p36V_m40C only up to 5.53 kHz, so the clock is not 8.192 kHz
create_clock -name wake_clock -period 244140 [get_ports clk]
set_input_delay 0 -clock wake_clock [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 0 -clock wake_clock [all_outputs]
set_load 0.0055 [all_outputs]
