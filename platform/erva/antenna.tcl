# OpenROAD's antenna check of a routed design
# openroad -no_init -exit platform/erva/antenna.tcl, with ODB and REPORT set
read_db $::env(ODB)
check_antennas -report_file $::env(REPORT)
