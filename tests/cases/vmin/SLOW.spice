* a buffer whose first stage drives 60 fF: correct, but much slower than a fanout-of-4 stage
.subckt SLOW A Y VDD VNW VSS
X0 VSS A n1 VSS sg13_lv_nmos w=0.25u l=0.13u
X1 VDD A n1 VNW sg13_lv_pmos w=0.3u l=0.3u
X2 VSS n1 Y VSS sg13_lv_nmos w=0.25u l=0.13u
X3 VDD n1 Y VNW sg13_lv_pmos w=0.3u l=0.3u
C0 n1 VSS 60f
.ends SLOW
