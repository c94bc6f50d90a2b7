# Wire and via RC of the SG13G2 metal stack, as ORFS's ihp-sg13g2 platform sets them; our Liberty uses its units
source $::env(FLOW_HOME)/platforms/ihp-sg13g2/setRC.tcl
