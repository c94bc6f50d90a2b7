* DFF_TG cut short: a pass gate lost its bulk and the slave and .ends are gone
.subckt DFF_TG D CK Q VDD VNW VSS
XN0 cn CK VSS VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 m=1
XP0 cn CK VDD VNW sg13_lv_pmos w=0.20u l=0.30u ng=1 m=1
XN2 D cn m1 sg13_lv_nmos w=0.25u l=0.13u ng=1 m=1
XN3 m2 m1 VSS VSS sg13_lv_nmos w=0.25u l=
