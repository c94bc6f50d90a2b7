# One NAND2_X1 between ports, loaded with about four INV_X1 inputs
current_design nand2
create_clock -name clock -period 1000000.0000
set_input_delay 0.0000 -clock [get_clocks {clock}] -add_delay [get_ports {a}]
set_input_delay 0.0000 -clock [get_clocks {clock}] -add_delay [get_ports {b}]
set_output_delay 0.0000 -clock [get_clocks {clock}] -add_delay [get_ports {y}]
set_load -pin_load 0.0040 [get_ports {y}]
# the path runs from a, the input nearer the output
set_false_path -from [get_ports {b}]
