* TAP_VNW: NWell tie to VNW, substrate tie to VSS; the ties are wires in LVS
.subckt TAP_VNW VDD VNW VSS
.ends TAP_VNW
