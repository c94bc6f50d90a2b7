# 8.192 kHz clock of the always-on domain (32.768 kHz divided by 4); times in ns, loads in pF as the Liberty gives them
# every one of DFF_PG's 30 mismatch samples on its extracted netlist captures with 61 us phases (doc/study/dff_pg.md)
create_clock -name wake_clock -period 122070 [get_ports clk]
set_input_delay 0 -clock wake_clock [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 0 -clock wake_clock [all_outputs]
set_load 0.0055 [all_outputs]
