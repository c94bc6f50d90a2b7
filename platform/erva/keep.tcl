# Keep the instances of ERVA_KEEP_INSTANCES as the design drew them
# This runs before floorplan's remove_buffers, and the dont_touch flag is saved in the odb,
# so later buffer removal and every repair leave these instances alone.
foreach pattern [env_var_or_empty ERVA_KEEP_INSTANCES] {
  set instances [get_cells -quiet $pattern]
  if { [llength $instances] == 0 } {
    utl::error FLW 9001 "ERVA_KEEP_INSTANCES: no instance matches $pattern"
  }
  set_dont_touch $instances
  puts "Keeping [llength $instances] instances matching $pattern"
}
