* build/extracted/DFF_PG.spice with mm_ok=0 on every device, so no mismatch reaches it
.subckt DFF_PG D CK Q VDD VNW VSS
X0 VSS m2 mf VSS sg13_lv_nmos ad=79f pd=0.94u as=59f ps=0.74u w=0.15u l=0.13u pre_layout=0 mm_ok=0
X1 cn CK VDD VNW sg13_lv_pmos ad=0.104p pd=1.34u as=0.15925p ps=2.015u w=0.2u l=0.3u pre_layout=0 mm_ok=0
X2 mf CK m1 VSS sg13_lv_nmos ad=59f pd=0.74u as=62.5f ps=0.74u w=0.25u l=0.13u pre_layout=0 mm_ok=0
X3 s1 CK m2 VSS sg13_lv_nmos ad=62.5f pd=0.74u as=60.75f ps=0.74u w=0.25u l=0.5u pre_layout=0 mm_ok=0
X4 m1 cn D VSS sg13_lv_nmos ad=62.5f pd=0.74u as=0.1075p ps=1.34u w=0.25u l=0.5u pre_layout=0 mm_ok=0
X5 VDD m2 mf VNW sg13_lv_pmos ad=0.15925p pd=2.015u as=0.1005p ps=1.34u w=0.15u l=0.3u pre_layout=0 mm_ok=0
X6 m2 m1 VDD VNW sg13_lv_pmos ad=0.136p pd=1.48u as=0.338p ps=4.09u w=0.4u l=0.3u pre_layout=0 mm_ok=0
X7 Q s1 VDD VNW sg13_lv_pmos ad=0.136p pd=1.48u as=0.1955p ps=2.315u w=0.4u l=0.3u pre_layout=0 mm_ok=0
X8 VSS Q sf VSS sg13_lv_nmos ad=57.25f pd=0.74u as=59f ps=0.74u w=0.15u l=0.13u pre_layout=0 mm_ok=0
X9 sf cn s1 VSS sg13_lv_nmos ad=59f pd=0.74u as=62.5f ps=0.74u w=0.25u l=0.13u pre_layout=0 mm_ok=0
X10 cn CK VSS VSS sg13_lv_nmos ad=0.1075p pd=1.34u as=79f ps=0.94u w=0.25u l=0.13u pre_layout=0 mm_ok=0
X11 VDD Q sf VNW sg13_lv_pmos ad=0.1955p pd=2.315u as=0.1005p ps=1.34u w=0.15u l=0.3u pre_layout=0 mm_ok=0
X12 Q s1 VSS VSS sg13_lv_nmos ad=0.104p pd=1.34u as=57.25f ps=0.74u w=0.2u l=0.5u pre_layout=0 mm_ok=0
X13 m2 m1 VSS VSS sg13_lv_nmos ad=60.75f pd=0.74u as=0.104p ps=1.34u w=0.2u l=0.5u pre_layout=0 mm_ok=0
Cw0 CK VNW 1.457e-17
Cw1 CK VNW 7.639e-17
Cw2 CK VSS 1.1652e-16
Cw3 CK VSS 5.9676e-16
Cw4 CK cn 1.3132e-16
Cw5 CK m1 7.943e-17
Cw6 CK m2 1.1594e-16
Cw7 CK mf 2.829e-17
Cw8 CK s1 8.43e-18
Cw9 D VNW 2.68e-18
Cw10 D VNW 3.81e-18
Cw11 D VSS 1.334e-17
Cw12 D VSS 4.862e-17
Cw13 D cn 1.905e-17
Cw14 D m1 1.777e-17
Cw15 D mf 1.183e-17
Cw16 Q VDD 8.28e-18
Cw17 Q VNW 5.271e-17
Cw18 Q VNW 8.904e-17
Cw19 Q VSS 4.461e-17
Cw20 Q VSS 2.0203e-16
Cw21 Q cn 4.416e-17
Cw22 Q m1 1.79e-18
Cw23 Q s1 1.7461e-16
Cw24 Q sf 8.77e-17
Cw25 VDD VNW 2.0183e-16
Cw26 VDD VNW 4.7087e-16
Cw27 VDD VSS 3.3376e-16
Cw28 VDD cn 1.542e-17
Cw29 VDD m1 1.34e-18
Cw30 VDD m2 2.34e-18
Cw31 VDD mf 1.37e-18
Cw32 VDD s1 3.86e-18
Cw33 VDD sf 2.36e-18
Cw34 VNW VSS 1.861e-17
Cw35 VNW VSS 4.147e-17
Cw36 VNW VSS 5.449e-17
Cw37 VNW cn 5.808e-17
Cw38 VNW cn 1.703e-16
Cw39 VNW m1 1.858e-17
Cw40 VNW m1 7.401e-17
Cw41 VNW m2 2.858e-17
Cw42 VNW m2 8.68e-17
Cw43 VNW mf 1.157e-17
Cw44 VNW mf 2.264e-17
Cw45 VNW s1 9.63e-18
Cw46 VNW s1 7.666e-17
Cw47 VNW sf 1.157e-17
Cw48 VNW sf 1.823e-17
Cw49 VSS cn 8.534e-17
Cw50 VSS cn 5.1223e-16
Cw51 VSS m1 9.691e-17
Cw52 VSS m1 3.1208e-16
Cw53 VSS m2 4.01e-17
Cw54 VSS m2 1.8737e-16
Cw55 VSS mf 2.953e-17
Cw56 VSS mf 4.724e-17
Cw57 VSS s1 5.313e-17
Cw58 VSS s1 3.0788e-16
Cw59 VSS sf 3.261e-17
Cw60 VSS sf 3.38e-17
Cw61 cn m1 1.0394e-16
Cw62 cn m2 5.9702e-16
Cw63 cn mf 6.846e-17
Cw64 cn s1 4.286e-17
Cw65 cn sf 4.753e-17
Cw66 m1 m2 2.8253e-16
Cw67 m1 mf 4.599e-17
Cw68 m1 s1 1.1e-17
Cw69 m2 mf 8.987e-17
Cw70 m2 s1 3.181e-17
Cw71 m2 sf 2.379e-17
Cw72 s1 sf 9.726e-17
.ends DFF_PG
