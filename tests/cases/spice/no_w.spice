* NO_W: XN0 has a length but no width
.subckt NO_W A Y VDD VNW VSS
XN0 Y A VSS VSS sg13_lv_nmos l=0.13u
XP0 Y A VDD VNW sg13_lv_pmos w=0.30u l=0.30u
.ends NO_W
