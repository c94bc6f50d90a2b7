* signoff extract signoff/erva.toml INV_X1 NAND2_X1 TAP_VNW, copied here from its output
* NAND2_X1, extracted by Magic
.subckt NAND2_X1 A B Y VDD VNW VSS
X0 VDD A Y VNW sg13_lv_pmos ad=0.3262p pd=4.03u as=57f ps=0.68u w=0.3u l=0.3u pre_layout=0
X1 Y B VDD VNW sg13_lv_pmos ad=57f pd=0.68u as=0.3262p ps=4.03u w=0.3u l=0.3u pre_layout=0
X2 Y A n1 VSS sg13_lv_nmos ad=0.1075p pd=1.34u as=22.5f ps=0.43u w=0.25u l=0.13u pre_layout=0
X3 n1 B VSS VSS sg13_lv_nmos ad=22.5f pd=0.43u as=0.1883p ps=2.35u w=0.25u l=0.13u pre_layout=0
Cw0 A B 7.736e-17
Cw1 A VDD 2.89e-18
Cw2 A VNW 1.275e-17
Cw3 A VNW 6.816e-17
Cw4 A VSS 1.169e-17
Cw5 A VSS 2.3237e-16
Cw6 A Y 1.1702e-16
Cw7 B VNW 1.194e-17
Cw8 B VNW 5.77e-17
Cw9 B VSS 8.77e-18
Cw10 B VSS 1.6512e-16
Cw11 B Y 8.586e-17
Cw12 VDD VNW 4.967e-17
Cw13 VDD VNW 1.3064e-16
Cw14 VDD VSS 1.0643e-16
Cw15 VDD Y 3.39e-18
Cw16 VNW VSS 4.07e-18
Cw17 VNW VSS 1.127e-17
Cw18 VNW VSS 2.479e-17
Cw19 VNW Y 1.93e-17
Cw20 VNW Y 2.235e-17
Cw21 VSS Y 1.689e-17
Cw22 VSS Y 1.0392e-16
Cw23 Y n1 1.29e-18
.ends NAND2_X1
