* signoff extract signoff/erva.toml INV_X1, copied here from build/extracted for erva pathcheck's flip-flop tests
* INV_X1, extracted by Magic
.subckt INV_X1 A Y VDD VNW VSS
X0 VSS A Y VSS sg13_lv_nmos ad=0.1883p pd=2.35u as=0.1075p ps=1.34u w=0.25u l=0.13u pre_layout=0
X1 VDD A Y VNW sg13_lv_pmos ad=0.3176p pd=4.01u as=0.104p ps=1.34u w=0.2u l=0.3u pre_layout=0
Cw0 A VNW 1.126e-17
Cw1 A VNW 6.361e-17
Cw2 A VSS 1.24e-17
Cw3 A VSS 2.1973e-16
Cw4 A Y 9.465e-17
Cw5 VDD VNW 3.685e-17
Cw6 VDD VNW 8.998e-17
Cw7 VDD VSS 8.579e-17
Cw8 VDD Y 1.2e-18
Cw9 VNW VSS 3.93e-18
Cw10 VNW VSS 9.62e-18
Cw11 VNW VSS 2.524e-17
Cw12 VNW Y 1.28e-17
Cw13 VNW Y 1.523e-17
Cw14 VSS Y 1.551e-17
Cw15 VSS Y 1.3193e-16
.ends INV_X1
