* NAND2_X1: Y = !(A & B), PMOS bodies on VNW
.subckt NAND2_X1 A B Y VDD VNW VSS
XN0 Y A n1 VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 m=1
XN1 n1 B VSS VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 m=1
XP0 Y A VDD VNW sg13_lv_pmos w=0.20u l=0.30u ng=1 m=1
XP1 Y B VDD VNW sg13_lv_pmos w=0.20u l=0.30u ng=1 m=1
.ends NAND2_X1
