* LATCH: a test cell for erva vmin, a latch open while CK is high, which a flip-flop's test must reject
.subckt LATCH D CK Q VDD VNW VSS
XN0 cn CK VSS VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 m=1
XP0 cn CK VDD VNW sg13_lv_pmos w=0.20u l=0.30u ng=1 m=1
XN1 D CK x VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 m=1
XP1 D cn x VNW sg13_lv_pmos w=0.20u l=0.30u ng=1 m=1
XN2 xb x VSS VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 m=1
XP2 xb x VDD VNW sg13_lv_pmos w=0.20u l=0.30u ng=1 m=1
XN3 Q xb VSS VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 m=1
XP3 Q xb VDD VNW sg13_lv_pmos w=0.20u l=0.30u ng=1 m=1
XN4 Q cn x VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XP4 Q CK x VNW sg13_lv_pmos w=0.15u l=0.30u ng=1 m=1
.ends LATCH
