# Worst path of a routed design at one Liberty corner
# sta -no_init -exit platform/erva/sta.tcl, with ERVA_ROOT, DESIGN_NAME, RESULTS and CORNER set, and DERATE
# naming a script of set_timing_derate where the design has one for this corner
set corner $::env(CORNER)
set results $::env(RESULTS)
read_liberty $::env(ERVA_ROOT)/lib/erva_$corner.lib
read_verilog $results/6_final.v
link_design $::env(DESIGN_NAME)
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
# mismatch derates of the design's own worst path, at the corner they were made for
if { [info exists ::env(DERATE)] && $::env(DERATE) ne "" } {
  source $::env(DERATE)
  puts "derates $corner: $::env(DERATE)"
}
report_checks -path_delay max -digits 3 -fields {slew cap}
report_checks -path_delay min -digits 3

set paths [find_timing_paths -path_delay max]
if { [llength $paths] == 0 } {
  puts "worst path $corner: no constrained path"
  exit 1
}
set path [lindex $paths 0]
puts "worst path $corner: arrival [sta::format_time [$path data_arrival_time] 3] ns,\
  required [sta::format_time [$path data_required_time] 3] ns, slack [format %.3f [get_property $path slack]] ns"
set holds [find_timing_paths -path_delay min]
if { [llength $holds] > 0 } {
  puts "worst hold path $corner: slack [format %.3f [get_property [lindex $holds 0] slack]] ns"
}
