* INV_X1 cut short after the PMOS line, written for tests/test_leakage.py
.subckt INV_X1 A Y VDD VNW VSS
X0 VSS A Y VSS sg13_lv_nmos ad=0.1883p pd=2.35u as=0.1075p ps=1.34u w=0.25u l=0.13u pre_layout=0
X1 VDD A Y VNW sg13_lv_pmos ad=0.3262p pd=4.03u as=0.102p ps=1.28u w=0.3u l=0.3u pre_layout=0
