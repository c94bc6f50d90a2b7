* INV_X1 with one parasitic garbled into a 1e16 A current source, so no operating point exists
.subckt INV_X1 A Y VDD VNW VSS
X0 VSS A Y VSS sg13_lv_nmos ad=0.1883p pd=2.35u as=0.1075p ps=1.34u w=0.25u l=0.13u pre_layout=0
X1 VDD A Y VNW sg13_lv_pmos ad=0.3262p pd=4.03u as=0.102p ps=1.28u w=0.3u l=0.3u pre_layout=0
Cw0 A VNW 1.241e-17
Cw1 A VNW 6.499e-17
Cw2 A VSS 1.243e-17
Cw3 A VSS 2.194e-16
Cw4 A Y 1.0333e-16
Cw5 VDD VNW 3.685e-17
Cw6 VDD VNW 9.017e-17
Cw7 VDD VSS 8.579e-17
Cw8 VDD Y 1.55e-18
Cw9 VNW VSS 3.8e-18
Cw10 VNW VSS 9.44e-18
Cw11 VNW VSS 2.503e-17
Cw12 VNW Y 1.486e-17
Cw13 VNW Y 1.809e-17
Cw14 VSS Y 1.66e-17
Iw15 VSS Y 1.3507e+16
.ends INV_X1
