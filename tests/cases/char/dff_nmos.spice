* DFF_NMOS: the all-NMOS pass-gate form of the flip-flop study (local inverted clock), PMOS bodies on VNW; its master node creeps towards VDD for tens of microseconds at 0.4 V
.subckt DFF_NMOS D CK Q VDD VNW VSS
XN0 cn CK VSS VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 m=1
XP0 cn CK VDD VNW sg13_lv_pmos w=0.20u l=0.30u ng=1 m=1
XN1 D cn m1 VSS sg13_lv_nmos w=0.25u l=0.50u ng=1 m=1
XN2 m2 m1 VSS VSS sg13_lv_nmos w=0.20u l=0.50u ng=1 m=1
XP1 m2 m1 VDD VNW sg13_lv_pmos w=0.40u l=0.30u ng=1 m=1
XN3 mf m2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XP2 mf m2 VDD VNW sg13_lv_pmos w=0.15u l=0.30u ng=1 m=1
XN4 mf CK m1 VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 m=1
XN5 m2 CK s1 VSS sg13_lv_nmos w=0.25u l=0.50u ng=1 m=1
XN6 Q s1 VSS VSS sg13_lv_nmos w=0.20u l=0.50u ng=1 m=1
XP3 Q s1 VDD VNW sg13_lv_pmos w=0.40u l=0.30u ng=1 m=1
XN7 sf Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XP4 sf Q VDD VNW sg13_lv_pmos w=0.15u l=0.30u ng=1 m=1
XN8 sf cn s1 VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 m=1
.ends DFF_NMOS
