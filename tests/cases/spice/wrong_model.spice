* WRONG_MODEL: XP0 is a thick-oxide device, which the library never uses
.subckt WRONG_MODEL A Y VDD VNW VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.25u l=0.13u
XP0 Y A VDD VNW sg13_hv_pmos w=0.30u l=0.45u
.ends WRONG_MODEL
