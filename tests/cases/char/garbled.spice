* INV_X1 cut short: the PMOS line lost its gate and bulk, and .ends is gone
.subckt INV_X1 A Y VDD VNW VSS
X0 VSS A Y VSS sg13_lv_nmos w=0.25u l=0.13u
X1 VDD Y sg13_lv_pmos w=0.3u l=
Cw0 A VSS 2.2e-16 3e-16
