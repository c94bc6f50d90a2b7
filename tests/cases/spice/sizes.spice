* SIZES: sizes in u, n and plain metres, continuation lines and comments
.subckt OTHER A Y VDD VNW VSS
XN0 Y A VSS VSS sg13_lv_nmos w=1u l=1u
.ends OTHER

.subckt SIZES A B
+ Y VDD VNW VSS
XN0 Y A n1 VSS sg13_lv_nmos w=0.25u l=130n ng=1 m=1
* a comment between the device and its continuation
XN1 n1 B VSS VSS sg13_lv_nmos
+ w=250n
+ l=0.13u $ length on its own line
XP0 Y A VDD VNW sg13_lv_pmos W=0.30U L=0.30u ng=2 m=1
XP1 Y B VDD VNW sg13_lv_pmos w=3e-7 l=0.5e-6
.ends SIZES
