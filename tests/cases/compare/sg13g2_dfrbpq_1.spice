* signoff extract signoff/kit.toml sg13g2_dfrbpq_1, copied here from its output
* sg13g2_dfrbpq_1, extracted by Magic
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
X0 VSS RESET_B net10 VSS sg13_lv_nmos ad=0.1626p pd=1.415u as=60.89999f ps=0.71u w=0.42u l=0.13u pre_layout=0
X1 net8 RESET_B VSS VSS sg13_lv_nmos ad=37.8f pd=0.6u as=0.1701p ps=1.65u w=0.42u l=0.13u pre_layout=0
X2 net6 clkneg net7 VDD sg13_lv_pmos ad=79.8f pd=0.8u as=63f ps=0.72u w=0.42u l=0.13u pre_layout=0
X3 net2 net5 net11 VSS sg13_lv_nmos ad=0.1428p pd=1.52u as=37.8f ps=0.6u w=0.42u l=0.13u pre_layout=0
X4 db clkpos net6 VDD sg13_lv_pmos ad=0.1428p pd=1.52u as=79.8f ps=0.8u w=0.42u l=0.13u pre_layout=0
X5 clkneg CLK VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=2.26778p ps=14.665u w=0.74u l=0.13u pre_layout=0
X6 db D VDD VDD sg13_lv_pmos ad=79.8f pd=0.8u as=0.1428p ps=1.52u w=0.42u l=0.13u pre_layout=0
X7 clkneg CLK VDD VDD sg13_lv_pmos ad=0.4088p pd=2.97u as=1.12285p ps=7.26u w=1.12u l=0.13u pre_layout=0
X8 VSS clkneg clkpos VSS sg13_lv_nmos ad=2.26778p pd=14.665u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X9 VSS net2 net12 VSS sg13_lv_nmos ad=79.8f pd=0.8u as=0.1428p ps=1.52u w=0.42u l=0.13u pre_layout=0
X10 VDD RESET_B db VDD sg13_lv_pmos ad=0.36237p pd=2.605u as=79.8f ps=0.8u w=0.42u l=0.13u pre_layout=0
X11 net4 net6 VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1626p ps=1.415u w=0.74u l=0.13u pre_layout=0
X12 VDD clkneg clkpos VDD sg13_lv_pmos ad=1.12285p pd=7.26u as=0.3864p ps=2.93u w=1.12u l=0.13u pre_layout=0
X13 net11 RESET_B VSS VSS sg13_lv_nmos ad=37.8f pd=0.6u as=79.8f ps=0.8u w=0.42u l=0.13u pre_layout=0
X14 VDD net5 net1 VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.3864p ps=2.93u w=1.12u l=0.13u pre_layout=0
X15 Q net1 VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
X16 net10 D db VSS sg13_lv_nmos ad=60.89999f pd=0.71u as=0.1428p ps=1.52u w=0.42u l=0.13u pre_layout=0
X17 net3 clkpos net5 VDD sg13_lv_pmos ad=93.45f pd=0.865u as=0.2048p ps=1.63u w=0.42u l=0.13u pre_layout=0
X18 VDD net5 net2 VDD sg13_lv_pmos ad=1.12285p pd=7.26u as=79.8f ps=0.8u w=0.42u l=0.13u pre_layout=0
X19 net5 clkneg net4 VDD sg13_lv_pmos ad=0.2048p pd=1.63u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X20 net5 clkneg net12 VSS sg13_lv_nmos ad=0.12665p pd=1.145u as=0.1428p ps=1.52u w=0.42u l=0.13u pre_layout=0
X21 VDD net2 net3 VDD sg13_lv_pmos ad=1.12285p pd=7.26u as=93.45f ps=0.865u w=0.42u l=0.13u pre_layout=0
X22 net2 RESET_B VDD VDD sg13_lv_pmos ad=79.8f pd=0.8u as=1.12285p ps=7.26u w=0.42u l=0.13u pre_layout=0
X23 net4 clkpos net5 VSS sg13_lv_nmos ad=0.3473p pd=2.71u as=0.12665p ps=1.145u w=0.74u l=0.13u pre_layout=0
X24 net6 clkneg db VSS sg13_lv_nmos ad=79.8f pd=0.8u as=0.1296p ps=1.52u w=0.42u l=0.13u pre_layout=0
X25 net9 net4 net8 VSS sg13_lv_nmos ad=0.1428p pd=1.52u as=37.8f ps=0.6u w=0.42u l=0.13u pre_layout=0
X26 net7 net4 VDD VDD sg13_lv_pmos ad=63f pd=0.72u as=0.1563p ps=1.22u w=0.42u l=0.13u pre_layout=0
X27 net9 clkpos net6 VSS sg13_lv_nmos ad=0.2373p pd=1.97u as=79.8f ps=0.8u w=0.42u l=0.13u pre_layout=0
X28 VSS net5 net1 VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X29 net4 net6 VDD VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.36237p ps=2.605u w=1u l=0.13u pre_layout=0
X30 Q net1 VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X31 VDD RESET_B net6 VDD sg13_lv_pmos ad=0.1563p pd=1.22u as=0.147p ps=1.54u w=0.42u l=0.13u pre_layout=0
Cw0 CLK RESET_B 6.06e-18
Cw1 CLK VDD 5.935e-17
Cw2 CLK VSS 6.918e-17
Cw3 CLK clkneg 2.31e-16
Cw4 CLK clkpos 7.54e-18
Cw5 CLK net4 6.169e-17
Cw6 D RESET_B 6.252e-17
Cw7 D VDD 8.992e-17
Cw8 D VSS 1.5056e-16
Cw9 D db 2.5543e-16
Cw10 Q VDD 2.1822e-16
Cw11 Q VSS 2.4298e-16
Cw12 Q net1 1.1397e-16
Cw13 Q net5 1.44e-18
Cw14 RESET_B VDD 1.12721e-15
Cw15 RESET_B VSS 4.9642e-16
Cw16 RESET_B clkneg 3.432e-17
Cw17 RESET_B clkpos 4.2048e-16
Cw18 RESET_B db 8.06e-17
Cw19 RESET_B net2 1.0165e-16
Cw20 RESET_B net3 3.51e-18
Cw21 RESET_B net4 3.6792e-16
Cw22 RESET_B net5 1.3292e-16
Cw23 RESET_B net6 2.3212e-16
Cw24 VDD VSS 5.1338e-16
Cw25 VDD clkneg 2.3491e-16
Cw26 VDD clkpos 2.0377e-16
Cw27 VDD db 7.744e-16
Cw28 VDD net1 3.7641e-16
Cw29 VDD net2 1.6819e-16
Cw30 VDD net4 7.206e-17
Cw31 VDD net5 1.6747e-16
Cw32 VDD net6 9.361e-17
Cw33 VDD net9 5.34e-18
Cw34 VSS clkneg 4.7498e-16
Cw35 VSS clkpos 2.01e-16
Cw36 VSS db 1.9333e-16
Cw37 VSS net1 2.7372e-16
Cw38 VSS net11 3.29e-18
Cw39 VSS net12 9.495e-17
Cw40 VSS net2 1.7243e-16
Cw41 VSS net4 1.52122e-15
Cw42 VSS net5 3.013e-16
Cw43 VSS net6 8.744e-17
Cw44 VSS net9 3.671e-17
Cw45 clkneg clkpos 4.7622e-16
Cw46 clkneg db 2.454e-17
Cw47 clkneg net12 1.058e-17
Cw48 clkneg net4 3.749e-16
Cw49 clkneg net5 3.32e-18
Cw50 clkneg net6 2.242e-17
Cw51 clkneg net9 1.562e-17
Cw52 clkpos db 9.7e-17
Cw53 clkpos net12 6.47e-18
Cw54 clkpos net2 2.979e-17
Cw55 clkpos net4 3.4114e-16
Cw56 clkpos net5 2.6905e-16
Cw57 clkpos net6 1e-17
Cw58 clkpos net9 1.2701e-16
Cw59 db net10 7.16e-18
Cw60 db net4 4.1329e-16
Cw61 db net6 7.5507e-16
Cw62 db net7 8.01e-18
Cw63 db net9 3.1978e-16
Cw64 net1 net2 1.0373e-16
Cw65 net1 net5 8.94e-17
Cw66 net11 net2 1.88e-18
Cw67 net11 net5 1.74e-18
Cw68 net12 net2 8e-18
Cw69 net12 net4 4.3239e-16
Cw70 net12 net5 2.8931e-16
Cw71 net2 net3 4.12e-18
Cw72 net2 net4 2.42e-18
Cw73 net2 net5 3.4468e-16
Cw74 net3 net5 6.89e-18
Cw75 net4 net5 1.529e-17
Cw76 net4 net6 3.6952e-16
Cw77 net4 net8 5.2e-18
Cw78 net4 net9 4.3707e-16
Cw79 net6 net7 3.33e-18
Cw80 net6 net9 4.63e-18
.ends sg13g2_dfrbpq_1
