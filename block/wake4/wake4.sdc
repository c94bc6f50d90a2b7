# 4.096 kHz clock of the always-on domain (32.768 kHz divided by 8); times in ns, loads in pF as the Liberty gives them
# Every mismatch sample of DFF_PG captures at 8.192 kHz, but the worst path's own spread at slow_0p36V_m40C
# (derate.tcl, late 1.768) takes its 73.4 us to 129.7 us, past the 122.1 us period of 8.192 kHz
create_clock -name wake_clock -period 244140 [get_ports clk]
set_input_delay 0 -clock wake_clock [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 0 -clock wake_clock [all_outputs]
set_load 0.0055 [all_outputs]
