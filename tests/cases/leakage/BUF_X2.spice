* signoff extract signoff/erva.toml BUF_X2, copied here from its output
* BUF_X2, extracted by Magic
.subckt BUF_X2 A Y VDD VNW VSS
X0 Y n1 VSS VSS sg13_lv_nmos ad=62.5f pd=0.74u as=0.1029p ps=1.245u w=0.25u l=0.13u pre_layout=0
X1 VSS A n1 VSS sg13_lv_nmos ad=0.1029p pd=1.245u as=0.1075p ps=1.34u w=0.25u l=0.13u pre_layout=0
X2 VSS n1 Y VSS sg13_lv_nmos ad=0.1883p pd=2.35u as=62.5f ps=0.74u w=0.25u l=0.13u pre_layout=0
X3 VDD A n1 VNW sg13_lv_pmos ad=0.1736p pd=2.085u as=0.102p ps=1.28u w=0.3u l=0.3u pre_layout=0
X4 VDD n1 Y VNW sg13_lv_pmos ad=0.3262p pd=4.03u as=57f ps=0.68u w=0.3u l=0.3u pre_layout=0
X5 Y n1 VDD VNW sg13_lv_pmos ad=57f pd=0.68u as=0.1736p ps=2.085u w=0.3u l=0.3u pre_layout=0
Cw0 A VNW 6e-18
Cw1 A VNW 5.643e-17
Cw2 A VSS 1.207e-17
Cw3 A VSS 1.61e-16
Cw4 A Y 1.597e-17
Cw5 A n1 2.1519e-16
Cw6 VDD VNW 6.144e-17
Cw7 VDD VNW 1.5459e-16
Cw8 VDD VSS 1.2287e-16
Cw9 VDD Y 8.19e-18
Cw10 VDD n1 7.07e-18
Cw11 VNW VSS 1.36e-18
Cw12 VNW VSS 2.52e-18
Cw13 VNW VSS 1.883e-17
Cw14 VNW Y 2.151e-17
Cw15 VNW Y 5.146e-17
Cw16 VNW n1 5.37e-17
Cw17 VNW n1 1.2902e-16
Cw18 VSS Y 8.594e-17
Cw19 VSS Y 1.3111e-16
Cw20 VSS n1 3.123e-17
Cw21 VSS n1 3.7597e-16
Cw22 Y n1 1.0829e-16
.ends BUF_X2
