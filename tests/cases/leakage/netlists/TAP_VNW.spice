* signoff extract signoff/erva.toml INV_X1 NAND2_X1 TAP_VNW, copied here from its output
* TAP_VNW, extracted by Magic
.subckt TAP_VNW VDD VNW VSS
Cw0 VDD VNW 7.244e-17
Cw1 VDD VSS 5.454e-17
Cw2 VNW VSS 3.898e-17
.ends TAP_VNW
