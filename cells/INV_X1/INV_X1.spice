* INV_X1: Y = !A, PMOS body on VNW
.subckt INV_X1 A Y VDD VNW VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 m=1
XP0 Y A VDD VNW sg13_lv_pmos w=0.20u l=0.30u ng=1 m=1
.ends INV_X1
