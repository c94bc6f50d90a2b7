# The capture path alone, from d_in through u_in to u_ff/D, on a 4.096 kHz clock
current_design ffpath
create_clock -name clock -period 244140.0000 [get_ports {clk}]
set_input_delay 0.0000 -clock [get_clocks {clock}] -add_delay [get_ports {d_in}]
set_output_delay 0.0000 -clock [get_clocks {clock}] -add_delay [get_ports {q_out}]
set_load -pin_load 0.0040 [get_ports {q_out}]
set_false_path -to [get_ports {q_out}]
