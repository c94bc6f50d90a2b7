* BUF_X1: two inverters from the kit's thin-oxide devices, Y = A, PMOS bodies on VNW
.subckt BUF_X1 A Y VDD VNW VSS
XN0 mid A VSS VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 m=1
XP0 mid A VDD VNW sg13_lv_pmos w=0.30u l=0.30u ng=1 m=1
XN1 Y mid VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP1 Y mid VDD VNW sg13_lv_pmos w=0.60u l=0.30u ng=1 m=1
.ends BUF_X1
