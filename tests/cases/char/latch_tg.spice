* LATCH_TG: the DFF_TG of dff_tg.spice with its master pass gate always on, so it is a latch open while CK is high
.subckt LATCH_TG D CK Q VDD VNW VSS
* local clock: cn = !CK, cp = CK
XN0 cn CK VSS VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 m=1
XP0 cn CK VDD VNW sg13_lv_pmos w=0.20u l=0.30u ng=1 m=1
XN1 cp cn VSS VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 m=1
XP1 cp cn VDD VNW sg13_lv_pmos w=0.20u l=0.30u ng=1 m=1
* master, always open
XN2 D VDD m1 VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 m=1
XP2 D VSS m1 VNW sg13_lv_pmos w=0.20u l=0.30u ng=1 m=1
XN3 m2 m1 VSS VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 m=1
XP3 m2 m1 VDD VNW sg13_lv_pmos w=0.20u l=0.30u ng=1 m=1
XN4 mf m2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XP4 mf m2 VDD VNW sg13_lv_pmos w=0.15u l=0.30u ng=1 m=1
XN5 mf cp m1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XP5 mf cn m1 VNW sg13_lv_pmos w=0.15u l=0.30u ng=1 m=1
* slave, open while CK is high
XN6 m2 cp s1 VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 m=1
XP6 m2 cn s1 VNW sg13_lv_pmos w=0.20u l=0.30u ng=1 m=1
XN7 s2 s1 VSS VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 m=1
XP7 s2 s1 VDD VNW sg13_lv_pmos w=0.20u l=0.30u ng=1 m=1
XN8 sf s2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XP8 sf s2 VDD VNW sg13_lv_pmos w=0.15u l=0.30u ng=1 m=1
XN9 sf cn s1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XP9 sf cp s1 VNW sg13_lv_pmos w=0.15u l=0.30u ng=1 m=1
* output
XN10 Q s1 VSS VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 m=1
XP10 Q s1 VDD VNW sg13_lv_pmos w=0.20u l=0.30u ng=1 m=1
.ends LATCH_TG
