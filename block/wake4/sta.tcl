# worst path of the routed block at one Liberty corner: sta -exit block/wake4/sta.tcl with CORNER and RESULTS set
set corner $::env(CORNER)
set results $::env(RESULTS)
read_liberty $::env(ERVA_ROOT)/lib/erva_$corner.lib
read_verilog $results/6_final.v
link_design wake4
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
report_checks -path_delay max -digits 3 -fields {slew cap}
set path [lindex [find_timing_paths -path_delay max] 0]
puts "worst path $corner: arrival [sta::format_time [$path data_arrival_time] 3] ns, slack [format %.3f [get_property $path slack]] ns"
