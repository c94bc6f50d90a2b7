* BAD_SIZE: the width of XN0 is not a number
.subckt BAD_SIZE A Y VDD VNW VSS
XN0 Y A VSS VSS sg13_lv_nmos w=wide l=0.13u
.ends BAD_SIZE
