* signoff extract signoff/erva.toml INV_X1 with tests/faults/body_on_vdd.patch applied, copied here from its output
* INV_X1, extracted by Magic
.subckt INV_X1 A Y VDD VNW VSS
X0 VSS A Y VSS sg13_lv_nmos ad=0.1883p pd=2.35u as=0.1075p ps=1.34u w=0.25u l=0.13u pre_layout=0
X1 VDD A Y VDD sg13_lv_pmos ad=0.3262p pd=4.03u as=0.102p ps=1.28u w=0.3u l=0.3u pre_layout=0
Cw0 A VDD 6.573e-17
Cw1 A VNW 1.241e-17
Cw2 A VSS 1.243e-17
Cw3 A VSS 2.194e-16
Cw4 A Y 1.0333e-16
Cw5 VDD VNW 1.375e-16
Cw6 VDD VSS 4.22e-18
Cw7 VDD VSS 8.239e-17
Cw8 VDD Y 1.965e-17
Cw9 VNW VSS 9.44e-18
Cw10 VNW VSS 2.503e-17
Cw11 VNW Y 1.486e-17
Cw12 VSS Y 1.66e-17
Cw13 VSS Y 1.3507e-16
.ends INV_X1
