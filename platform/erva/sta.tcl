# Worst path of a routed design at one Liberty corner
# sta -no_init -exit platform/erva/sta.tcl, with ERVA_ROOT, DESIGN_NAME, RESULTS and CORNER set
set corner $::env(CORNER)
set results $::env(RESULTS)
read_liberty $::env(ERVA_ROOT)/lib/erva_$corner.lib
read_verilog $results/6_final.v
link_design $::env(DESIGN_NAME)
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
report_checks -path_delay max -digits 3 -fields {slew cap}

set paths [find_timing_paths -path_delay max]
if { [llength $paths] == 0 } {
  puts "worst path $corner: no constrained path"
  exit 1
}
set path [lindex $paths 0]
puts "worst path $corner: arrival [sta::format_time [$path data_arrival_time] 3] ns,\
  required [sta::format_time [$path data_required_time] 3] ns, slack [format %.3f [get_property $path slack]] ns"
