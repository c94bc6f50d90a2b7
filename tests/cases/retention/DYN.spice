* DYN: a test cell for erva retention, DFF_TG with both feedback gates left out, so each latch holds its
* state only on its node capacitance and loses it to leakage in standby
.subckt DYN D CK Q VDD VNW VSS
* local clock: cn = !CK, cp = CK
XN0 cn CK VSS VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 m=1
XP0 cn CK VDD VNW sg13_lv_pmos w=0.20u l=0.30u ng=1 m=1
XN1 cp cn VSS VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 m=1
XP1 cp cn VDD VNW sg13_lv_pmos w=0.20u l=0.30u ng=1 m=1
* master, open while CK is low
XN2 D cn m1 VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 m=1
XP2 D cp m1 VNW sg13_lv_pmos w=0.20u l=0.30u ng=1 m=1
XN3 m2 m1 VSS VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 m=1
XP3 m2 m1 VDD VNW sg13_lv_pmos w=0.20u l=0.30u ng=1 m=1
XN4 mf m2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XP4 mf m2 VDD VNW sg13_lv_pmos w=0.15u l=0.30u ng=1 m=1
* slave, open while CK is high
XN6 m2 cp s1 VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 m=1
XP6 m2 cn s1 VNW sg13_lv_pmos w=0.20u l=0.30u ng=1 m=1
XN7 s2 s1 VSS VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 m=1
XP7 s2 s1 VDD VNW sg13_lv_pmos w=0.20u l=0.30u ng=1 m=1
XN8 sf s2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XP8 sf s2 VDD VNW sg13_lv_pmos w=0.15u l=0.30u ng=1 m=1
* output
XN10 Q s1 VSS VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 m=1
XP10 Q s1 VDD VNW sg13_lv_pmos w=0.20u l=0.30u ng=1 m=1
.ends DYN
