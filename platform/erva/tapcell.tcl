# TAP_VNW every 28 um in a row, staggered between rows, and at both ends of every row segment
tapcell -distance 14 -tapcell_master TAP_VNW -endcap_master TAP_VNW

# a design's own PRE_FLOORPLAN_TCL may have left out keep.tcl
foreach pattern [env_var_or_empty ERVA_KEEP_INSTANCES] {
  foreach inst [get_cells -quiet $pattern] {
    if { ![[sta::sta_to_db_inst $inst] isDoNotTouch] } {
      utl::error FLW 9002 "ERVA_KEEP_INSTANCES: [get_full_name $inst] is not kept; source keep.tcl from PRE_FLOORPLAN_TCL"
    }
  }
}
