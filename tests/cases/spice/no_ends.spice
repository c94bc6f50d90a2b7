* NO_ENDS: the subcircuit is never closed
.subckt NO_ENDS A Y VDD VNW VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.25u l=0.13u
XP0 Y A VDD VNW sg13_lv_pmos w=0.30u l=0.30u
