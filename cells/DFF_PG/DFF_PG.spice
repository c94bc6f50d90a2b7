* DFF_PG: Q = D at the rising CK, the flip-flop study's differential form, PMOS bodies on VNW
.subckt DFF_PG D CK Q VDD VNW VSS
XN0 cn CK VSS VSS sg13_lv_nmos w=0.25u l=0.20u ng=1 m=1
XP0 cn CK VDD VNW sg13_lv_pmos w=0.20u l=0.30u ng=1 m=1
XN1 dd cn m1 VSS sg13_lv_nmos w=0.25u l=0.50u ng=1 m=1
XN2 m2 m1 VSS VSS sg13_lv_nmos w=0.20u l=0.50u ng=1 m=1
XP1 m2 m1 VDD VNW sg13_lv_pmos w=0.40u l=0.30u ng=1 m=1
XN3 mf m2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XP2 mf m2 VDD VNW sg13_lv_pmos w=0.30u l=0.30u ng=1 m=1
XN4 mf CK m1 VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 m=1
XN5 m2 CK s1 VSS sg13_lv_nmos w=0.75u l=0.50u ng=1 m=1
XN6 Q s1 VSS VSS sg13_lv_nmos w=0.20u l=0.50u ng=1 m=1
XP3 Q s1 VDD VNW sg13_lv_pmos w=0.40u l=0.30u ng=1 m=1
XN7 sf Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XP4 sf Q VDD VNW sg13_lv_pmos w=0.30u l=0.30u ng=1 m=1
XN8 sf cn s1 VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 m=1
XN9 db D VSS VSS sg13_lv_nmos w=0.20u l=0.50u ng=1 m=1
XP5 db D VDD VNW sg13_lv_pmos w=0.40u l=0.30u ng=1 m=1
XN10 db cn m2 VSS sg13_lv_nmos w=0.25u l=0.50u ng=1 m=1
XP6 mf cn m1 VNW sg13_lv_pmos w=0.15u l=0.30u ng=1 m=1
XP7 sf CK s1 VNW sg13_lv_pmos w=0.15u l=0.30u ng=1 m=1
XN11 dx D VSS VSS sg13_lv_nmos w=0.20u l=0.20u ng=1 m=1
XP8 dx D VDD VNW sg13_lv_pmos w=0.40u l=0.30u ng=1 m=1
XN12 dd dx VSS VSS sg13_lv_nmos w=0.20u l=0.20u ng=1 m=1
XP9 dd dx VDD VNW sg13_lv_pmos w=0.40u l=0.30u ng=1 m=1
.ends DFF_PG
