* BUF_X2: Y = A, an INV_X1-sized stage driving a two-finger stage, PMOS bodies on VNW
.subckt BUF_X2 A Y VDD VNW VSS
XN0 n1 A VSS VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 m=1
XP0 n1 A VDD VNW sg13_lv_pmos w=0.30u l=0.30u ng=1 m=1
XN1 Y n1 VSS VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 m=1
XN2 Y n1 VSS VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 m=1
XP1 Y n1 VDD VNW sg13_lv_pmos w=0.30u l=0.30u ng=1 m=1
XP2 Y n1 VDD VNW sg13_lv_pmos w=0.30u l=0.30u ng=1 m=1
.ends BUF_X2
