* PORTS: one port of every kind for erva.lef.pins
.subckt PORTS A EN Y Z VDD VDDH VNW VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.25u l=0.13u
XP0 Y EN VDDH VNW sg13_lv_pmos w=0.30u l=0.30u
XN1 n1 A Z VSS sg13_lv_nmos w=0.25u l=0.13u
XN2 EN A n2 VSS sg13_lv_nmos w=0.25u l=0.13u
.ends PORTS
