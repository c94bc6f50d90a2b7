* an M card is not read as a kit device
.subckt MCARD A Y VDD VNW VSS
M0 Y A VSS VSS sg13_lv_nmos w=0.25u l=0.13u
.ends MCARD
